import numpy as np
import pytest

from raslna28 import modelbench
from raslna28.errors import MeasurementError
from raslna28.model import band_pass, cubic_coefficient
from raslna28.noise import SOURCE_RESISTANCE, T0
from raslna28.tone import peak_volts

BOLTZMANN = 1.380649e-23
AMPLIFIER = (15.7, 19.9e9, 1.15, 29.0e9, 2.2)
OIP3_DBM = 1.3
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

    # uncompressed output from the small-signal gain at 28 GHz, compressed by the cubic
    gain = abs(band_pass(28e9, *AMPLIFIER))
    c3 = cubic_coefficient(OIP3_DBM)
    time = np.arange(0.0, 3.2e-9 + 1e-13, 0.25e-12)
    for level in modelbench.TONE_LEVELS:
        linear = gain * peak_volts(level) * np.sin(2 * np.pi * 28e9 * time)
        write_raw(folder / modelbench.tone_file(level), "Transient Analysis", ["time", "out"],
                  [time, linear - c3 * linear ** 3])


def test_fit_recovers_a_synthetic_amplifier(tmp_path):
    write_amplifier(tmp_path)
    parameters, (freq, s21), notes = modelbench.fit(tmp_path)
    assert parameters.gain_db == pytest.approx(AMPLIFIER[0], abs=0.05)
    assert [parameters.f1, parameters.f2] == pytest.approx([AMPLIFIER[1], AMPLIFIER[3]], rel=0.005)
    assert [parameters.q1_factor, parameters.q2_factor] == pytest.approx([AMPLIFIER[2], AMPLIFIER[4]], rel=0.02)
    assert parameters.nf_db == pytest.approx(3.9, abs=1e-6)
    # the 1 dB point is interpolated in dB between levels 2 dB apart
    assert parameters.oip3_dbm == pytest.approx(OIP3_DBM, abs=0.1)
    assert len(freq) == 81 and len(notes) == 3


@pytest.mark.parametrize("name", ["amplifier.s2p", "amplifier_noise.raw", "amplifier_tone_-23.raw"])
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
])
def test_garbled_transistor_output_fails(tmp_path, name, old, new):
    write_amplifier(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(MeasurementError):
        modelbench.fit(tmp_path)


def test_truncated_tone_fails(tmp_path):
    write_amplifier(tmp_path)
    path = tmp_path / "amplifier_tone_-21.raw"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        modelbench.fit(tmp_path)


def test_bench_exits_non_zero_when_a_simulation_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    assert modelbench.main([]) == 1
    captured = capsys.readouterr()
    assert "amplifier_small.sp failed" in captured.err
    assert " = " not in captured.out


def test_bench_exits_non_zero_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main([]) == 1
    assert "$SIGNOFF_DIR is not set" in capsys.readouterr().err
