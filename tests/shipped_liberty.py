import os
from pathlib import Path

import pytest


def shipped(name):
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set, so the shipped Liberty that this test reads cannot be found; "
                    "set it to OpenROAD-flow-scripts' flow folder")
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "lib" / "NLDM" / name
