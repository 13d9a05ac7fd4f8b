"""Net resistance solver of the varactor array's RC extraction"""
import pytest

from layout import net_resistance

CASE = "tests/cases/net_resistance_two_banks.spice"


def test_two_banks_known_answer():
    first, second = net_resistance.table(CASE)
    assert first["bank"] == "N0" and second["bank"] == "N1"
    assert first["vss_sd"] == pytest.approx(20 / 21)
    assert first["cmim"] == pytest.approx(3.0)
    assert first["bulk"] == pytest.approx(10 * 12 / 22)
    assert first["gate"] == pytest.approx(8 / 3)
    assert first["poly"] == pytest.approx(2.0)
    assert first["raised"] == pytest.approx(1.0)
    assert first["wiring_ff"] == pytest.approx(3.0)
    assert second["vss_sd"] == pytest.approx(3.0, rel=1e-2)
    assert second["cmim"] == pytest.approx(0.5)
    assert second["bulk"] == pytest.approx(1.0)
    assert second["gate"] == pytest.approx(1.0)
    assert second["raised"] == pytest.approx(5.0)
    assert second["wiring_ff"] == pytest.approx(7.0)


def test_port_that_is_its_own_sink_reads_zero():
    resistors = [("VSS", "a", 5.0)]
    assert net_resistance.resistance(resistors, "VSS", {"VSS"}) == 0.0
    assert net_resistance.resistance(resistors, "VSS", {"a"}) == pytest.approx(5.0)


def test_unreached_sink_fails():
    resistors = [("VSS", "a", 5.0), ("b", "c", 1.0)]
    with pytest.raises(ValueError):
        net_resistance.resistance(resistors, "VSS", {"a", "c"})


def test_garbled_resistor_fails(tmp_path):
    text = open(CASE).read().replace("Rw3 VSS VSS__label1xt4 3", "Rw3 VSS VSS__label1xt4 three")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text)
    with pytest.raises(ValueError):
        net_resistance.table(str(garbled))


def test_capacitance_only_netlist_fails(tmp_path):
    text = "\n".join(line for line in open(CASE) if not line.startswith("R"))
    flat = tmp_path / "c_only.spice"
    flat.write_text(text)
    with pytest.raises(ValueError):
        net_resistance.table(str(flat))


def test_missing_file_fails():
    with pytest.raises(OSError):
        net_resistance.table("tests/cases/no_such_netlist.spice")


def test_worst_raised_group_in_either_order(tmp_path):
    text = open(CASE).read()
    text = text.replace("Rw17 sh1__label5xt1 sh1__label5xt2 3", "Rw17 sh1__label5xt1 sh1__label5xt2 5")
    text = text.replace("Rw18 sm1__label6xt1 sm1__label6xt2 5", "Rw18 sm1__label6xt1 sm1__label6xt2 3")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text)
    assert net_resistance.table(str(swapped))[1]["raised"] == pytest.approx(5.0)
