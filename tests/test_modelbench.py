import numpy as np
import pytest

from raslna28 import modelbench
from raslna28.errors import MeasurementError
from raslna28.model import band_pass, input_intercept, polynomial
from raslna28.noise import SOURCE_RESISTANCE, T0
from raslna28.tone import dbm, peak_volts

BOLTZMANN = 1.380649e-23
AMPLIFIER = (15.7, 19.9e9, 1.15, 29.0e9, 2.2)
C3, C5 = 8.0, -40.0
NF_DB = {26e9: 3.5, 27e9: 3.8, 28e9: 3.6, 29e9: 3.7, 30e9: 3.9}


def write_raw(path, plotname, names, columns):
    rows = len(columns[0])
    lines = ["Title: synthetic amplifier", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(rows):
        lines.append(f" {row}\t{columns[0][row]:.15e}")
        lines += [f"\t{column[row]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_amplifier(folder):
    freq = np.linspace(18e9, 38e9, 81)
    s21 = band_pass(freq, *AMPLIFIER)
    records = ["# Hz S RI R 50"]
    for f, value in zip(freq, s21):
        records.append(f"{f:.6e} 0.1 0 {value.real:.9e} {value.imag:.9e} 0.001 0 0.2 0")
    (folder / "amplifier.s2p").write_text("\n".join(records) + "\n")

    noise_freq = np.array(sorted(NF_DB))
    factor = 10 ** (np.array([NF_DB[f] for f in noise_freq]) / 10)
    inoise = np.sqrt((factor - 1) * 4 * BOLTZMANN * T0 * SOURCE_RESISTANCE)
    write_raw(folder / "amplifier_noise.raw", modelbench.NOISE_PLOT,
              ["frequency", "inoise_spectrum", "onoise_spectrum"], [noise_freq, inoise, 5 * inoise])

    # uncompressed output from the small-signal gain at each tone, through the polynomial
    gains = np.abs(band_pass([28e9, *modelbench.TWO_TONES], *AMPLIFIER))
    time = np.arange(0.0, 3.2e-9 + 1e-13, 0.25e-12)
    for level in modelbench.TONE_LEVELS:
        linear = gains[0] * peak_volts(level) * np.sin(2 * np.pi * 28e9 * time)
        write_raw(folder / modelbench.tone_file(level), "Transient Analysis", ["time", "out"],
                  [time, polynomial(linear, C3, C5)])
    for level in modelbench.TWO_TONE_LEVELS:
        linear = sum(gain * peak_volts(level) * np.sin(2 * np.pi * tone * time)
                     for gain, tone in zip(gains[1:], modelbench.TWO_TONES))
        write_raw(folder / modelbench.two_tone_file(level), "Transient Analysis", ["time", "out"],
                  [time, polynomial(linear, C3, C5)])


def synthetic_intercept():
    # each product is 3/4 c3 x1 x2 times its tone while the fifth order is small
    gains = np.abs(band_pass(modelbench.TWO_TONES, *AMPLIFIER))
    return dbm(np.sqrt(4 / (3 * C3 * gains[0] * gains[1])))


def test_fit_recovers_a_synthetic_amplifier(tmp_path):
    write_amplifier(tmp_path)
    parameters, (freq, s21), powers, read, notes, _ = modelbench.fit(tmp_path)
    assert parameters.gain_db == pytest.approx(AMPLIFIER[0], abs=0.05)
    assert [parameters.f1, parameters.f2] == pytest.approx([AMPLIFIER[1], AMPLIFIER[3]], rel=0.005)
    assert [parameters.q1_factor, parameters.q2_factor] == pytest.approx([AMPLIFIER[2], AMPLIFIER[4]], rel=0.02)
    assert parameters.nf_db == pytest.approx(3.9, abs=1e-6)

    # -50 dBm tones carry the fifth order's 0.01 dB, and the 1 dB point is interpolated
    # between levels 2 dB apart
    assert read == 0
    sides = modelbench.transistor_intercept(powers, read)
    assert sides.min() == pytest.approx(synthetic_intercept(), abs=0.05)
    assert parameters.c3 == pytest.approx(C3, rel=0.02)
    assert parameters.c5 == pytest.approx(C5, abs=10)
    assert len(freq) == 81 and len(notes) == 5


def test_intercept_takes_the_lower_side(tmp_path):
    write_amplifier(tmp_path)
    _, _, powers, read, _, _ = modelbench.fit(tmp_path)
    sides = modelbench.transistor_intercept(powers, read)
    # the upper tone has the more gain, and its product the more power beside it
    assert sides[1] < sides[0]
    assert input_intercept(modelbench.TWO_TONE_LEVELS[0], powers[0, :2], powers[0, 2:]) == sides[1]


@pytest.mark.parametrize("name", ["amplifier.s2p", "amplifier_noise.raw", "amplifier_tone_-23.raw",
                                  "amplifier_two_tone_-50.raw", "amplifier_two_tone_-55.raw",
                                  "amplifier_two_tone_-60.raw"])
def test_missing_transistor_output_fails(tmp_path, name):
    write_amplifier(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=name.replace(".", r"\.")):
        modelbench.fit(tmp_path)


@pytest.mark.parametrize("name, old, new", [
    ("amplifier.s2p", "# Hz S RI R 50", "# Hz S RI R 75"),
    ("amplifier_noise.raw", "\t0\tfrequency", "\t0\tfreq"),
    ("amplifier_tone_-40.raw", "Flags: real", "Flags: complex"),
    ("amplifier_tone_-21.raw", "\tout\t", "\toutput\t"),
    ("amplifier_two_tone_-50.raw", "Flags: real", "Flags: complex"),
    ("amplifier_two_tone_-55.raw", "\tout\t", "\toutput\t"),
    ("amplifier_two_tone_-50.raw", "No. Points: ", "No. Points: 1"),
    ("amplifier_two_tone_-60.raw", "Flags: real", "Flags: complex"),
])
def test_garbled_transistor_output_fails(tmp_path, name, old, new):
    write_amplifier(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(MeasurementError):
        modelbench.fit(tmp_path)


@pytest.mark.parametrize("name", ["amplifier_tone_-21.raw", "amplifier_two_tone_-50.raw"])
def test_truncated_tone_fails(tmp_path, name):
    write_amplifier(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        modelbench.fit(tmp_path)


def test_two_tone_without_products_fails(tmp_path):
    # a linear amplifier leaves only the floor at every level
    write_amplifier(tmp_path)
    time = np.arange(0.0, 3.2e-9 + 1e-13, 0.25e-12)
    linear = sum(0.01 * np.sin(2 * np.pi * tone * time) for tone in modelbench.TWO_TONES)
    for level in modelbench.TWO_TONE_LEVELS:
        write_raw(tmp_path / modelbench.two_tone_file(level), "Transient Analysis", ["time", "out"], [time, linear])
    with pytest.raises(MeasurementError, match="not 3"):
        modelbench.fit(tmp_path)

    # a middle level whose products match the top level's spoils both of its pairs
    write_amplifier(tmp_path)
    top = tmp_path / modelbench.two_tone_file(-50)
    (tmp_path / modelbench.two_tone_file(-55)).write_text(top.read_text())
    with pytest.raises(MeasurementError, match="not 3"):
        modelbench.fit(tmp_path)


def test_two_tone_read_below_a_bent_top_level(tmp_path):
    # products at the top level held 2 dB low, as a strong fifth order holds them
    write_amplifier(tmp_path)
    _, _, clean, _, _, _ = modelbench.fit(tmp_path)
    top = tmp_path / modelbench.two_tone_file(-50)
    plot = modelbench.read_plot(top)
    gains = np.abs(band_pass(modelbench.TWO_TONES, *AMPLIFIER))
    time = plot["time"]
    tones = sum(gain * peak_volts(-50.0) * np.sin(2 * np.pi * tone * time)
                for gain, tone in zip(gains, modelbench.TWO_TONES))
    bent = tones + 10 ** (-2 / 20) * (polynomial(tones, C3, C5) - tones)
    write_raw(top, "Transient Analysis", ["time", "out"], [time, bent])

    _, _, powers, read, _, _ = modelbench.fit(tmp_path)
    assert read == 1
    assert powers[0, 2:] == pytest.approx(clean[0, 2:] - 2, abs=0.05)
    sides = modelbench.transistor_intercept(powers, read)
    assert sides.min() == pytest.approx(synthetic_intercept(), abs=0.05)


def test_bench_exits_non_zero_when_a_simulation_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    # a netlist with no circuit in it, which ngspice refuses
    (tmp_path / "empty_cells.spice").write_text("* nothing\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "empty_cells.spice"))
    assert modelbench.main([]) == 1
    captured = capsys.readouterr()
    assert "amplifier_small.sp failed" in captured.err
    assert " = " not in captured.out


def test_bench_exits_non_zero_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main([]) == 1
    assert "$SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_exits_non_zero_without_a_two_tone_run(tmp_path, monkeypatch, capsys):
    def runs(folder, header, netlist, merged):
        write_amplifier(folder)
        (folder / modelbench.two_tone_file(-55)).unlink()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    (tmp_path / "cells.spice").write_text("* nothing\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(modelbench, "amplifier_runs", runs)
    assert modelbench.main([]) == 1
    captured = capsys.readouterr()
    assert "amplifier_two_tone_-55.raw" in captured.err
    assert " = " not in captured.out


def test_two_tone_table_round_trip(tmp_path):
    path = tmp_path / "two_tone.csv"
    transistors = [[-34.36, -34.25, -108.34, -106.76], [-39.36, -39.25, -123.33, -121.78],
                   [-44.36, -44.25, -138.33, -136.78]]
    modelbench.write_two_tone(path, transistors, 0, [-34.36, -34.25, -106.89, -106.78])
    table = modelbench.read_two_tone(path)
    assert table["transistors"][0] == -50.0
    assert table["transistors"][1] == pytest.approx(transistors[0])
    assert table["model"][1] == pytest.approx([-34.36, -34.25, -106.89, -106.78])

    # read at the second level, which leads both runs' rows
    modelbench.write_two_tone(path, transistors, 1, [-39.36, -39.25, -121.89, -121.78])
    table = modelbench.read_two_tone(path)
    assert table["transistors"][0] == -55.0
    assert table["transistors"][1] == pytest.approx(transistors[1])
    assert table["model"][0] == -55.0


@pytest.mark.parametrize("old, new, message", [
    ("product_low_dbm", "product_dbm", "header"),
    ("model,-50,-34.3600,-34.2500,-106.8900,-106.7800\n", "", "no row of model"),
    ("-106.8900", "x", "unreadable number"),
    ("-106.8900", "nan", "not finite"),
    ("model,", "models,", "unreadable row"),
])
def test_garbled_two_tone_table_fails(tmp_path, old, new, message):
    path = tmp_path / "two_tone.csv"
    transistors = [[-34.36, -34.25, -108.34, -106.76], [-39.36, -39.25, -123.33, -121.78],
                   [-44.36, -44.25, -138.33, -136.78]]
    modelbench.write_two_tone(path, transistors, 0, [-34.36, -34.25, -106.89, -106.78])
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasurementError, match=message):
        modelbench.read_two_tone(path)
    with pytest.raises(MeasurementError, match="no such file"):
        modelbench.read_two_tone(tmp_path / "none.csv")


@pytest.mark.parametrize("ip1db, level", [(-21.3, -21.0), (-20.7, -21.0), (-22.0, -21.0), (-22.1, -23.0),
                                          (-30.0, -27.0), (-10.0, -17.0)])
def test_headroom_level_nearest_the_1db_point(ip1db, level):
    assert modelbench.headroom_level(ip1db) == level


def test_bench_exits_non_zero_without_its_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    assert modelbench.main([]) == 1
    assert "no_cells.spice" in capsys.readouterr().err
