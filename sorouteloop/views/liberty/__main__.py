import sys

from sorouteloop.views.liberty.run import main

sys.exit(main())
