import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import post  # noqa: E402


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def complex_row(values):
    row = [1e9]
    for value in values:
        row += [value.real, value.imag]
    return row


def ac_folder(folder, gains, imbalance=0.0, input_ohms=50.0):
    names = ["frequency"] + [name for node in ("v(sp)", "v(sn)", "v(inp)", "v(inn)", "v(lp)", "v(ln)") for name in (node, node)]
    into = input_ohms / (input_ohms + 50)
    for code, gain in enumerate(gains):
        half = 10 ** (gain / 20) / 2
        write(folder / f"ac{code}.txt", names,
              [complex_row([1, -1, into, -into, -half * 10 ** (imbalance / 40), half * 10 ** (-imbalance / 40)])])


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if " = " in line}


def test_ac_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ac_folder(tmp_path, [20 - 3 * code + (0.2 if code == 5 else 0) for code in range(8)], imbalance=0.3, input_ohms=40)
    assert post.main(["ac"]) == 0
    found = figures(capsys)
    assert found["s11_db"] == pytest.approx(20 * math.log10(10 / 90), abs=1e-3)
    assert found["gain_db"] == pytest.approx(20, abs=0.01)
    assert found["step_error_db"] == pytest.approx(0.2, abs=1e-3)
    assert found["imbalance_db"] == pytest.approx(0.3, abs=1e-3)


def test_ac_negative_step_error_is_its_size(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ac_folder(tmp_path, [20 - 3 * code - (0.25 if code == 7 else 0) + (0.1 if code == 2 else 0) for code in range(8)], imbalance=-0.2)
    assert post.main(["ac"]) == 0
    found = figures(capsys)
    assert found["step_error_db"] == pytest.approx(0.25, abs=1e-3)
    assert found["step_error_signed_db"] == pytest.approx(-0.25, abs=1e-3)
    assert found["imbalance_db"] == pytest.approx(-0.2, abs=1e-3)


def test_ac_missing_code_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ac_folder(tmp_path, [20 - 3 * code for code in range(7)])
    assert post.main(["ac"]) == 1


def test_noise_figure_from_the_sources(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "16.85")
    source = 1e-9
    write(tmp_path / "noise.txt", ["frequency", "onoise_spectrum", "onoise_rsp", "onoise_rsn"], [[1e9, 2 * source, source, source]])
    assert post.main(["noise"]) == 0
    assert figures(capsys)["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_noise_without_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    write(tmp_path / "noise.txt", ["frequency", "onoise_spectrum", "onoise_rsp", "onoise_rsn"], [[1e9, 2e-9, 1e-9, 1e-9]])
    assert post.main(["noise"]) == 1


def test_stability_of_a_matched_attenuator(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names, row = ["frequency"], [1e9]
    for target in range(1, 5):
        for source in range(1, 5):
            value = 0.5 if {target, source} in ({1, 3}, {2, 4}) else 0.0
            names += [f"s_{target}_{source}"] * 2
            row += [value, 0.0]
    for code in (0, 7):
        write(tmp_path / f"sp{code}.txt", names, [row, [2e9] + row[1:]])
    assert post.main(["stability"]) == 0
    assert figures(capsys)["mu_min"] == pytest.approx(4.0)


FUNCTION_ARGUMENTS = ["function", "--ramp", "1e-6", "--hold", "1e-6", "--edge", "0.6e-6", "--measure", "1.4e-6",
                      "--window", "100e-9"]


def powerup_file(folder, drift=0.05, tau=200e-9, peak=1.3, stop=4e-6):
    """Input collectors that fall by drift after the 1 us ramp with time constant tau, one HBT pair at peak once."""
    times = numpy.arange(0, stop, 10e-9)
    collector = 1.0 + drift * numpy.exp(-numpy.clip(times - 1e-6, 0, None) / tau)
    high = numpy.where(numpy.abs(times - 0.5e-6) < 5e-9, peak, 1.1)
    rows = numpy.stack([times, collector, collector, high, 0 * times], 1)
    write(folder / "powerup.txt", ["time", "xdut.s1p", "xdut.s1n", "v(c)", "v(e)"], rows)
    return collector[-1]


def function_file(folder, start=None):
    times = numpy.arange(0, 1.6e-6, 10e-12)
    edge = 0.6e-6
    gain = numpy.where(times < edge, 10 ** ((20 - 21) / 20), 10 ** (20 / 20) * (1 - 0.5 * numpy.exp(-numpy.clip(times - edge, 0, None) / 50e-9)))
    emf = 0.01 * numpy.sin(2 * math.pi * 1e9 * times)
    out = gain * emf / 2
    collector = (start if start is not None else 1.0) + 0 * times
    rows = numpy.stack([times, emf / 2, -emf / 2, out / 2, -out / 2, 1.2 + 0 * times, 0.2 + 0 * times, collector, collector], 1)
    write(folder / "function.txt", ["time", "v(sp)", "v(sn)", "v(lp)", "v(ln)", "v(c)", "v(e)", "xdut.s1p", "xdut.s1n"], rows)


def test_function_gain_and_settling(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post.hbts, "pairs", lambda: [("v(c)", "v(e)")])
    function_file(tmp_path, powerup_file(tmp_path))
    assert post.main(FUNCTION_ARGUMENTS) == 0
    found = figures(capsys)
    assert found["bias_settling_ns"] == pytest.approx(200 * math.log(0.05 / 1e-3), abs=10)
    assert found["gain_db"] == pytest.approx(20, abs=0.01)
    assert found["gain7_db"] == pytest.approx(-1, abs=0.01)
    assert found["settling_ns"] == pytest.approx(50 * math.log(0.5 / (1 - 10 ** (-0.1 / 20))), abs=5)
    assert found["vce_peak_v"] == pytest.approx(1.3)


def test_function_bias_settling_scales_with_its_time_constant(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post.hbts, "pairs", lambda: [("v(c)", "v(e)")])
    function_file(tmp_path, powerup_file(tmp_path, tau=400e-9, stop=6e-6))
    assert post.main(FUNCTION_ARGUMENTS) == 0
    assert figures(capsys)["bias_settling_ns"] == pytest.approx(400 * math.log(0.05 / 1e-3), abs=20)


def test_function_bias_still_drifting_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post.hbts, "pairs", lambda: [("v(c)", "v(e)")])
    function_file(tmp_path, powerup_file(tmp_path, tau=700e-9))
    assert post.main(FUNCTION_ARGUMENTS) == 1


def test_function_tone_run_off_the_settled_bias_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post.hbts, "pairs", lambda: [("v(c)", "v(e)")])
    function_file(tmp_path, powerup_file(tmp_path) + 2e-3)
    assert post.main(FUNCTION_ARGUMENTS) == 1


def test_function_without_its_power_up_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post.hbts, "pairs", lambda: [("v(c)", "v(e)")])
    function_file(tmp_path)
    assert post.main(FUNCTION_ARGUMENTS) == 1


def test_attenuator_loss_steps_and_reflection(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = ["frequency"] + [name for node in ("v(sp)", "v(sn)", "v(inp)", "v(inn)", "v(atp)", "v(atn)") for name in (node, node)]
    into = 55 / 105
    for code in range(8):
        out = 0.5 * 10 ** (-(1.2 + 3 * code + (0.15 if code == 3 else 0)) / 20)
        write(tmp_path / f"att{code}.txt", names, [complex_row([1, -1, into, -into, out, -out])])
    assert post.main(["attenuator"]) == 0
    found = figures(capsys)
    assert found["loss_db"] == pytest.approx(1.2, abs=1e-3)
    assert found["error3_db"] == pytest.approx(-0.15, abs=1e-3)
    assert found["step_error_db"] == pytest.approx(0.15, abs=1e-3)
    assert found["s11_db"] == pytest.approx(20 * math.log10(5 / 105), abs=1e-3)


LEVELS = [0] + list(range(8, 19))


def level_arguments(levels7, levels0):
    return ["--levels", "7:" + ",".join(map(str, levels7)), "0:" + ",".join(map(str, levels0))]


def soft_limiter_folder(folder, levels):
    times = numpy.arange(0, 12e-9, 5e-12)
    for code, knee in ((7, 1.0), (0, 0.1)):
        for level in levels:
            dbm = -30 + 2 * level - 20 * (7 - code) / 7
            emf = math.sqrt(0.4 * 10 ** (dbm / 10))
            drive = 5 * emf * numpy.sin(2 * math.pi * 1e9 * times)
            out = knee * numpy.tanh(drive / knee)
            swing = 1.0 + abs(out).max() * (0.2 if code == 7 else 6)
            rows = numpy.stack([times, emf * numpy.sin(2 * math.pi * 1e9 * times), -emf * numpy.sin(2 * math.pi * 1e9 * times),
                                out / 2, -out / 2, swing + 0 * times, 0 * times], 1)
            write(folder / f"p1db{code}-{level}.txt", ["time", "v(sp)", "v(sn)", "v(lp)", "v(ln)", "v(c)", "v(e)"], rows)


def test_p1db_of_a_soft_limiter(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post.hbts, "pairs", lambda: [("v(c)", "v(e)")])
    soft_limiter_folder(tmp_path, LEVELS)
    assert post.main(["p1db", *level_arguments(LEVELS, LEVELS), "--widest", "2.5", "--settle", "2e-9"]) == 0
    found = figures(capsys)
    expected7 = 10 * math.log10((tanh_one_db_drive() * 1.0 / 5) ** 2 / 0.4)
    assert found["p1db_dbm"] == pytest.approx(expected7, abs=0.3)
    assert found["p1db0_dbm"] == pytest.approx(expected7 - 20, abs=0.3)
    assert found["vce_peak_v"] == pytest.approx(1.0 + 6 * 0.1 * math.tanh(tanh_one_db_drive()), abs=0.03)


def tanh_one_db_drive():
    """Peak drive, in units of the knee, at which the fundamental of tanh falls 1 dB below linear (by bisection)."""
    phase = numpy.linspace(0, 2 * math.pi, 4096, endpoint=False)
    low, high = 0.1, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        fundamental = 2 * numpy.mean(numpy.tanh(middle * numpy.sin(phase)) * numpy.sin(phase))
        low, high = (middle, high) if fundamental / middle > 10 ** (-1 / 20) else (low, middle)
    return low


def test_p1db_crossing_in_the_skipped_levels_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post.hbts, "pairs", lambda: [("v(c)", "v(e)")])
    soft_limiter_folder(tmp_path, [0, 16, 17, 18])
    assert post.main(["p1db", *level_arguments([0, 16, 17, 18], [0, 16, 17, 18]), "--widest", "2.5", "--settle", "2e-9"]) == 1


def test_p1db_levels_of_each_code(tmp_path, monkeypatch, capsys):
    # each code reads only its own levels: code 7 has no levels 17 and 18 on disk
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post.hbts, "pairs", lambda: [("v(c)", "v(e)")])
    soft_limiter_folder(tmp_path, LEVELS)
    for level in (17, 18):
        (tmp_path / f"p1db7-{level}.txt").unlink()
    levels7, levels0 = [0] + list(range(8, 17)), [0] + list(range(8, 19))
    assert post.main(["p1db", *level_arguments(levels7, levels0), "--widest", "2.5", "--settle", "2e-9"]) == 0
    found = figures(capsys)
    expected7 = 10 * math.log10((tanh_one_db_drive() * 1.0 / 5) ** 2 / 0.4)
    assert found["p1db_dbm"] == pytest.approx(expected7, abs=0.3)
    assert found["p1db0_dbm"] == pytest.approx(expected7 - 20, abs=0.3)
    assert post.main(["p1db", *level_arguments(levels0, levels7), "--widest", "2.5", "--settle", "2e-9"]) == 1


def test_p1db_garbled_levels_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    soft_limiter_folder(tmp_path, LEVELS)
    for garbled in (["7", "0:0,9,10"], ["7:0,9", "0:0,9,10"], ["7:0,x,10", "0:0,9,10"]):
        with pytest.raises(SystemExit):
            post.main(["p1db", "--levels", *garbled, "--widest", "2.5", "--settle", "2e-9"])


def test_p1db_missing_level_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post.hbts, "pairs", lambda: [("v(c)", "v(e)")])
    assert post.main(["p1db", *level_arguments(LEVELS, LEVELS), "--widest", "2.5", "--settle", "2e-9"]) == 1


def input_stage_file(folder, gain, input_ohms, columns=("v(sp)", "v(sn)", "v(atp)", "v(atn)", "v(s1p)", "v(s1n)")):
    into = input_ohms / (input_ohms + 50)
    half = 10 ** (gain / 20) / 2
    values = dict(zip(("v(sp)", "v(sn)", "v(atp)", "v(atn)", "v(s1p)", "v(s1n)"), [1, -1, into, -into, -1.1 * half, 0.9 * half]))
    names = ["frequency"] + [name for node in columns for name in (node, node)]
    write(folder / "input_stage.txt", names, [complex_row([values[node] for node in columns])])


def test_input_stage_gain_and_reflection(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    input_stage_file(tmp_path, 16.5, 40)
    assert post.main(["input_stage"]) == 0
    found = figures(capsys)
    assert found["gain_db"] == pytest.approx(16.5, abs=0.01)
    assert found["s11_db"] == pytest.approx(20 * math.log10(10 / 90), abs=1e-3)


def test_input_stage_reflection_above_50_ohm(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    input_stage_file(tmp_path, 16.5, 60)
    assert post.main(["input_stage"]) == 0
    assert figures(capsys)["s11_db"] == pytest.approx(20 * math.log10(10 / 110), abs=1e-3)


def test_input_stage_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["input_stage"]) == 1


def test_input_stage_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    input_stage_file(tmp_path, 16.5, 50, columns=("v(sp)", "v(sn)", "v(atp)", "v(atn)", "v(s1p)"))
    assert post.main(["input_stage"]) == 1
