import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("scaled", Path(__file__).parents[1] / "scripts" / "scaled.py")
scaled = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scaled)

LIBRARY = """
.subckt top a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=2   $ two units
XSUB a b inner
.ends top
.subckt inner a b
XC a b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
+ mf=1
.ends inner
"""


def test_devices_are_multiplied_and_children_renamed():
    text = scaled.scaled(scaled.subcircuits(LIBRARY), "top", 319)
    assert "XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=638" in text
    assert "XSUB a b copy319_inner" in text
    assert "XC a b sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1 m=319" in text
    assert ".subckt copy319_top a b" in text and ".subckt copy319_inner a b" in text


def test_primitive_device_is_refused():
    with pytest.raises(scaled.NetlistError):
        scaled.scaled(scaled.subcircuits(".subckt top a b\nR1 a b 1k\n.ends\n"), "top", 3)


def test_multiplied_subcircuit_instance_is_refused():
    library = scaled.subcircuits(LIBRARY.replace("XSUB a b inner", "XSUB a b inner m=2"))
    with pytest.raises(scaled.NetlistError):
        scaled.scaled(library, "top", 3)


def test_missing_subcircuit_fails():
    with pytest.raises(scaled.NetlistError):
        scaled.scaled(scaled.subcircuits(LIBRARY), "nothing", 3)


def test_unterminated_subcircuit_fails():
    with pytest.raises(scaled.NetlistError):
        scaled.subcircuits(".subckt top a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n")
