from pathlib import Path

import pytest

from shallowsupply import kit


@pytest.fixture
def small_flow(tmp_path, monkeypatch):
    # one small shipped library stands in for the whole flavour, so that names are looked up quickly
    shipped = Path(kit.liberty_files("L", "TT")[0]).parent / "asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz"
    lef = kit.lef("L")
    flow = tmp_path / "flow" / "platforms" / "asap7"
    (flow / "lib" / "NLDM").mkdir(parents=True)
    (flow / "lef").mkdir()
    (flow / "lib" / "NLDM" / shipped.name).symlink_to(shipped)
    (flow / "lef" / lef.name).symlink_to(lef)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
