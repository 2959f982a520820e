import os

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"


@pytest.fixture(scope="session")
def jobs():
    return int(os.environ.get("JOBS", os.cpu_count() or 2))
