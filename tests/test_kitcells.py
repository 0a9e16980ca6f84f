import pytest

from hubrotor import kitcells
from hubrotor.spice import SimulationError


def test_buffer_copy_binds_osdi_devices():
    text = kitcells.kit_subckts(["BUFx2_ASAP7_75t_R"])
    devices = [line for line in text.splitlines() if line[:1] and line[0] in "NnMm"]
    assert len(devices) == 6
    assert all(line.startswith("N") and " nfin=" in line for line in devices)
    assert not any(" W=" in line or "$X=" in line for line in devices)
    assert ".subckt BUFx2_ASAP7_75t_R VSS VDD A Y" in text
    assert ".subckt PM_BUFx2_ASAP7_75t_R%Y" in text


def test_tiny_resistors_are_raised():
    text = kitcells.kit_subckts(["BUFx2_ASAP7_75t_R"])
    values = [float(line.split()[3]) for line in text.splitlines() if line[:1] in ("r", "R")]
    assert values and min(values) >= kitcells.SMALLEST_RESISTOR


def test_unknown_cell_fails():
    with pytest.raises(SimulationError):
        kitcells.kit_subckts(["nokit_BUF"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        kitcells.kit_subckts(["BUFx2_ASAP7_75t_R"], netlist=tmp_path / "none.sp")
