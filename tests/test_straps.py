import pytest

from raslna28.errors import MeasurementError, NetlistError
from raslna28.straps import Split, Strap, bar_inductance, solver_trouble, split_netlist


def plate(device):
    return "c1" not in device.signal_nets


def output_stage(device):
    return device.model != "cap_cmim" and any(net.startswith("xstage2_") for net in device.signal_nets)


SPLITS = [Split("cas1", "cas1_plate", plate), Split("vss", "gnd_out", output_stage)]
STRAPS = [Strap("cas1", ("cas1", "cas1_plate"), 10e-12), Strap("ground", ("gnd_out", "vss"), 0.3e-9)]


def lines(text):
    return {line.split()[0].lower(): line.split() for line in text.splitlines()
            if line.strip() and line[0] not in "*."}


def test_terminals_moved(cases):
    text, groups = split_netlist(cases / "straps_flat.spice", SPLITS, STRAPS)
    devices = lines(text)
    assert groups == {"cas1_plate": ["x0", "x1", "x2"], "gnd_out": ["x3", "xstage2_xq3"]}
    assert devices["x0"][1:3] == ["cas1_plate", "vss"]
    assert devices["x1"][1:4] == ["vcc", "cas1_plate", "vss"]
    assert devices["xstage1_xq2"][1:5] == ["c1", "cas1", "xstage1_mid", "vss"]
    assert devices["x3"][1:4] == ["xstage2_e3", "gnd_out", "gnd_out"]
    assert devices["xstage2_xq3"][1:5] == ["out", "in", "xstage2_e3", "gnd_out"]
    # wiring capacitors and a MIM off both nets keep their terminals
    assert devices["cw0"][1:3] == ["cas1", "vss"] and devices["cw1"][1:3] == ["xstage2_e3", "vss"]
    assert devices["x4"][1:3] == ["in", "c1"]
    assert devices["x1"][4:] == ["rppd", "l=15.4u", "w=0.5u", "b=1"]


def test_straps_in_series_with_a_small_resistance(cases):
    text, _ = split_netlist(cases / "straps_flat.spice", SPLITS, STRAPS, series=1e-3)
    devices = lines(text)
    assert devices["lstrap_cas1"][1:] == ["cas1", "strap_cas1", "1e-11"]
    assert devices["rstrap_cas1"][1:] == ["strap_cas1", "cas1_plate", "0.001"]
    assert devices["lstrap_ground"][1:] == ["gnd_out", "strap_ground", "3e-10"]
    assert text.splitlines()[-1].lower() == ".ends lna_core"


def test_empty_group_fails(cases):
    splits = SPLITS + [Split("vss", "gnd_in", lambda device: "xstage3_mid" in device.nets)]
    straps = STRAPS + [Strap("ground_in", ("gnd_in", "vss"), 50e-12)]
    with pytest.raises(NetlistError, match="group gnd_in: no device on vss is selected"):
        split_netlist(cases / "straps_flat.spice", splits, straps)


@pytest.mark.parametrize("splits, straps, message", [
    ([Split("vss", "gnd_a", output_stage), Split("vss", "gnd_b", output_stage)],
     [Strap("a", ("gnd_a", "vss"), 1e-12), Strap("b", ("gnd_b", "vss"), 1e-12)],
     "claimed by groups gnd_a and gnd_b"),
    ([Split("vss", "gnd_out", output_stage)], [], "group gnd_out: no strap ends on it"),
    ([Split("vss", "c1", output_stage)], [Strap("a", ("c1", "vss"), 1e-12)], "already has a net of that name"),
    ([Split("vdd", "vdd_bus", plate)], [Strap("a", ("vdd_bus", "vss"), 1e-12)], "no net vdd in the netlist"),
    (SPLITS, [Strap("cas1", ("cas1", "cas1_top"), 1e-12)], "strap cas1: no net cas1_top"),
])
def test_inconsistent_groups_fail(cases, splits, straps, message):
    with pytest.raises(NetlistError, match=message):
        split_netlist(cases / "straps_flat.spice", splits, straps)


def test_continued_device_line_fails(tmp_path, cases):
    path = tmp_path / "lna_core.spice"
    path.write_text((cases / "straps_flat.spice").read_text().replace("X0 cas1 vss cap_cmim", "X0 cas1 vss cap_cmim\n+"))
    with pytest.raises(NetlistError, match="x0 is continued on the next line"):
        split_netlist(path, SPLITS, STRAPS)


def test_bar_inductance():
    # 1 mm by 10 um by 10 um: 0.2 pH/um * 1000 um * (ln 100 + 0.50049 + 20/3000) = 1022.47 pH
    assert bar_inductance(1e-3, 10e-6, 10e-6) == pytest.approx(1022.47e-12, rel=1e-5)
    with pytest.raises(ValueError):
        bar_inductance(1e-3, 0, 1e-6)


def test_gmin_stepping_that_completes_is_accepted(cases):
    # the thermal limiter's NaN notice comes from an early gmin step and leaves the final point alone
    assert solver_trouble((cases / "straps_gmin.log").read_text()) is None


def test_singular_matrix_is_refused(cases):
    assert solver_trouble((cases / "straps_singular.log").read_text()) == "singular matrix"


@pytest.mark.parametrize("line, sign", [
    ("Warning: Dynamic gmin stepping failed", "stepping failed"),
    ("Warning: source stepping failed", "stepping failed"),
    ("Note: Transient op started", "Transient op started"),
])
def test_failed_stepping_and_transient_op_are_refused(cases, line, sign):
    text = (cases / "straps_gmin.log").read_text()
    assert solver_trouble(text + line + "\n") == sign
    assert solver_trouble(line + "\n" + text) == sign


def test_empty_log_fails():
    with pytest.raises(MeasurementError, match="empty"):
        solver_trouble(" \n")
