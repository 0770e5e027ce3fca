import os
import shutil

import pytest

from imad.characterise import Conditions
from imad.kit import open_kit

# a slow_1p08V_125C header with the kit's thresholds, for benches built without the kit
FLOP_VDD = 1.08
FLOP_HEADER = {"time_unit": "1ns", "capacitive_load_unit": [1, "pf"], "slew_derate_from_library": 1,
               "slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
               "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
               "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
               "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80}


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


@pytest.fixture
def flop_conditions():
    return Conditions("slow_1p08V_125C", "mos_ss", FLOP_VDD, 125, FLOP_HEADER, ((0.0186,), (0.001,)))
