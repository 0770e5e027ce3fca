import os
import shutil

import pytest

from imad.kit import open_kit


@pytest.fixture(scope="session")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the kit tests need the IHP SG13G2 kit")
    return open_kit()


@pytest.fixture(scope="session")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return "ngspice"
