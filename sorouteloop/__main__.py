import sys

from sorouteloop.cli import main

sys.exit(main())
