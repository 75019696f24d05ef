import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["qtank_input", "qtank_qenh", "qtank_varbank", "qtank_bias", "qtank_buffer"]
JUNCTIONS = ("as", "ad", "ps", "pd")


def netlist(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlists first")
    return path.read_text()


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell != "qtank_varbank"])
def test_mos_junctions_come_from_the_kit_wrapper(cell):
    # The kit's sg13_lv wrappers compute as, ad, ps and pd from w and ng only when they are left at 0.
    devices = re.findall(r"(?im)^(x\S+) .* (sg13_lv_[np]mos) (.*)$", netlist(cell))
    assert devices, f"{cell} has no MOS device"
    for name, _, parameters in devices:
        given = dict(re.findall(r"(\w+)=(\S+)", parameters))
        assert "ng" in given and "w" in given, name
        for junction in JUNCTIONS:
            assert float(given.get(junction, "0")) == 0, f"{cell} {name} sets {junction}"


# A drawn cell takes its wiring from extraction, so only the others carry estimates.
DRAWN = {path.stem for path in (ROOT / "layout").glob("qtank_*.py")}
WIRE_LOAD = r"(?im)^x\S+ \S+ \S+ cparasitic C=\d"


@pytest.mark.parametrize("cell", CELLS)
def test_undrawn_cells_have_wire_loads(cell):
    if cell in DRAWN:
        assert not re.search(WIRE_LOAD, netlist(cell)), f"{cell} is drawn but keeps estimated wire loads"
    else:
        assert re.search(WIRE_LOAD, netlist(cell)), f"{cell} has no cap_cpara wire load"


def test_no_multiplier_on_own_subcircuits():
    # ngspice can drop m on a subcircuit silently, so our own cells are repeated instead.
    for path in [*(ROOT / "spice").glob("*.spice"), *(ROOT / "benches").glob("*.sp*")]:
        for line in path.read_text().splitlines():
            if re.match(r"(?i)^x", line) and re.search(r"\bqtank_\w+\b", line):
                assert not re.search(r"(?i)\bm\s*=", line), f"{path.name}: {line}"


def test_headroom_replica_is_the_always_on_tail():
    # The headroom bench reads Vdsat from a replica biased at XT0P's voltages, so it must keep XT0P's size.
    size = r"w=(\S+?)(?:u|e-6)? l=(\S+?)(?:u|e-6)? ng=(\d+)"
    replica = re.search(r"(?im)^xreplica .* sg13_lv_nmos " + size, (ROOT / "benches" / "headroom.sp").read_text())
    assert replica, "benches/headroom.sp has no replica device"
    for tail in ("XT0P", "XT0N"):
        device = re.search(rf"(?m)^{tail} .* sg13_lv_nmos " + size, netlist("qtank_qenh"))
        assert device, f"qtank_qenh has no {tail}"
        assert [float(value) for value in replica.groups()] == [float(value) for value in device.groups()], tail
