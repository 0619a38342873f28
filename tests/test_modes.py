import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import post  # noqa: E402
from test_post import complex_row, figures, write  # noqa: E402

MODES_ARGUMENTS = ["modes", "--absent", "2.5e-6", "3e-6", "--asleep", "11.5e-6", "12e-6", "--rise", "3e-6", "7e-6", "0",
                   "1.1e-3", "--fall", "13e-6", "17e-6", "0.9e-3", "0", "--sleep", "10e-6"]


def modes_file(folder, wake_ma=0.7, sleep_ma=0.5, absent_ua=3.0, asleep_ua=4.0, reference_peak=1.3, powerdown_peak=1.2,
               awake_when_absent=False, falls=True):
    """A run of the modes deck: the detector decides at wake_ma on the rising ramp and at sleep_ma on the falling
    one, with one HBT pair peaking once in each part of the run."""
    times = numpy.arange(0, 18e-6, 10e-9)
    woken = 3e-6 + 4e-6 * wake_ma / 1.1
    slept = 13e-6 + 4e-6 * (0.9 - sleep_ma) / 0.9 if falls else 20e-6
    awake = ((times > woken + 150e-9) & (times < 10e-6)) | ((times > 12.15e-6) & (times < slept))
    bias_off = ~(((times > woken) & (times < 10.08e-6)) | ((times > 12e-6) & (times < slept + 80e-9)))
    if awake_when_absent:
        awake |= (times > 1.5e-6) & (times < 10e-6)
        bias_off &= ~((times > 1.4e-6) & (times < 10e-6))
    supply = numpy.where(awake, 25e-3, numpy.where(times < 6e-6, absent_ua * 1e-6, asleep_ua * 1e-6))
    collector = numpy.full(times.shape, 1.0)
    collector[numpy.argmin(abs(times - 5e-6))] = reference_peak
    collector[numpy.argmin(abs(times - 11e-6))] = powerdown_peak
    rows = numpy.stack([times, 2.5 + 0 * times, -supply, 2.5 * awake, 2.5 * bias_off, collector, 0 * times], 1)
    write(folder / "modes.txt", ["time", "v(vdd)", "vsupply#branch", "xdut.awake", "xdut.xbias.bias_off", "v(c)", "v(e)"], rows)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post.hbts, "pairs", lambda: [("v(c)", "v(e)")])
    return tmp_path


@pytest.mark.parametrize("case", [
    dict(wake_ma=0.7, sleep_ma=0.5, absent_ua=3.0, asleep_ua=4.0, reference_peak=1.3, powerdown_peak=1.2),
    dict(wake_ma=0.8, sleep_ma=0.4, absent_ua=6.0, asleep_ua=2.0, reference_peak=1.1, powerdown_peak=1.6),
])
def test_modes_thresholds_current_and_vce_in_both_orders(bench, capsys, case):
    modes_file(bench, **case)
    assert post.main(MODES_ARGUMENTS) == 0
    found = figures(capsys)
    assert found["wake_threshold_ma"] == pytest.approx(case["wake_ma"], abs=0.005)
    assert found["sleep_threshold_ma"] == pytest.approx(case["sleep_ma"], abs=0.005)
    assert found["powerdown_current_ua"] == pytest.approx(max(case["absent_ua"], case["asleep_ua"]), abs=0.01)
    assert found["vce_reference_v"] == pytest.approx(case["reference_peak"])
    assert found["vce_powerdown_v"] == pytest.approx(case["powerdown_peak"])


def test_modes_awake_without_reference_draws_its_current(bench, capsys):
    modes_file(bench, awake_when_absent=True)
    assert post.main(MODES_ARGUMENTS) == 0
    found = figures(capsys)
    assert found["powerdown_current_ua"] == pytest.approx(25e3, rel=0.01)
    assert found["wake_threshold_ma"] == 0.0


def test_modes_never_asleep_on_a_falling_reference(bench, capsys):
    modes_file(bench, falls=False)
    assert post.main(MODES_ARGUMENTS) == 0
    found = figures(capsys)
    assert found["sleep_threshold_ma"] == 0.0
    assert found["wake_threshold_ma"] == pytest.approx(0.7, abs=0.005)


def test_modes_without_its_detector_net_fails(bench):
    modes_file(bench)
    text = (bench / "modes.txt").read_text().replace("xdut.xbias.bias_off", "xdut.xbias.other")
    (bench / "modes.txt").write_text(text)
    assert post.main(MODES_ARGUMENTS) == 1


def test_modes_missing_run_fails(bench):
    assert post.main(MODES_ARGUMENTS) == 1


WAKE_ARGUMENTS = ["wake", "--edge", "50e-9", "--frequency", "250e6", "--window", "100e-9", "--settled", "100e-9",
                  "--drift", "0.05"]


def wake_files(folder, tau=100e-9, closes=200e-9, awake_at_end=True, input_ohms=40.0):
    """Wake-up at 250 MHz: no gain until the headers close, then 20 dB with an excess of 30% decaying with tau."""
    times = numpy.arange(0, 1.05e-6, 0.2e-9)
    gain = numpy.where(times < closes, 1e-3, 10 * (1 + 0.3 * numpy.exp(-numpy.clip(times - closes, 0, None) / tau)))
    emf = 6.32e-3 * numpy.sin(2 * math.pi * 250e6 * times)
    out = gain * emf / 2
    awake = 2.5 * ((times > closes) if awake_at_end else (times > closes) & (times < 0.9e-6))
    rows = numpy.stack([times, emf / 2, -emf / 2, out / 2, -out / 2, awake, 1.1 + 0 * times, 0 * times], 1)
    write(folder / "wake.txt", ["time", "v(sp)", "v(sn)", "v(lp)", "v(ln)", "xdut.awake", "v(c)", "v(e)"], rows)
    names = ["frequency"] + [name for node in ("v(sp)", "v(sn)", "v(inp)", "v(inn)") for name in (node, node)]
    into = input_ohms / (input_ohms + 50)
    write(folder / "asleep.txt", names, [complex_row([1, -1, into, -into])])


def test_wake_up_time_gain_and_reflection(bench, capsys):
    wake_files(bench)
    assert post.main(WAKE_ARGUMENTS) == 0
    found = figures(capsys)
    expected = 150 + 100 * math.log(0.3 / (10 ** (0.1 / 20) - 1))
    # one window of four periods, 16 ns, is the resolution
    assert found["wake_up_ns"] == pytest.approx(expected, abs=25)
    assert found["gain_db"] == pytest.approx(20, abs=0.01)
    assert found["s11_powerdown_db"] == pytest.approx(20 * math.log10(10 / 90), abs=1e-3)
    assert found["vce_peak_v"] == pytest.approx(1.1)


def test_wake_up_scales_with_the_time_constant(bench, capsys):
    wake_files(bench, tau=150e-9, closes=100e-9)
    assert post.main(WAKE_ARGUMENTS) == 0
    expected = 50 + 150 * math.log(0.3 / (10 ** (0.1 / 20) - 1))
    assert figures(capsys)["wake_up_ns"] == pytest.approx(expected, abs=25)


def test_wake_gain_still_moving_fails(bench):
    wake_files(bench, tau=400e-9)
    assert post.main(WAKE_ARGUMENTS) == 1


def test_wake_asleep_at_the_end_fails(bench):
    wake_files(bench, awake_at_end=False)
    assert post.main(WAKE_ARGUMENTS) == 1


def test_wake_without_its_reflection_fails(bench):
    wake_files(bench)
    (bench / "asleep.txt").unlink()
    assert post.main(WAKE_ARGUMENTS) == 1


def overdrive_files(folder, peaks):
    times = numpy.arange(0, 35e-9, 50e-12)
    for (code, frequency), peak in peaks.items():
        collector = 1.0 + (peak - 1.0) * numpy.sin(2 * math.pi * float(frequency) * times).clip(0, None)
        write(folder / f"overdrive{code}-{frequency}.txt", ["time", "v(c)", "v(e)"],
              numpy.stack([times, collector, 0 * times], 1))


OVERDRIVE_ARGUMENTS = ["overdrive", "--codes", "0", "7", "--frequencies", "250e6", "1e9"]


@pytest.mark.parametrize("worst", [(0, "250e6"), (7, "1e9")])
def test_overdrive_peaks_and_the_worst_case(bench, capsys, worst):
    peaks = {(code, frequency): 1.2 + 0.01 * code for code in (0, 7) for frequency in ("250e6", "1e9")}
    peaks[worst] = 1.45
    overdrive_files(bench, peaks)
    assert post.main(OVERDRIVE_ARGUMENTS) == 0
    found = figures(capsys)
    assert found["vce_peak_v"] == pytest.approx(1.45, abs=1e-3)
    assert found[f"vce{worst[0]}_{float(worst[1]) / 1e6:.0f}mhz_v"] == pytest.approx(1.45, abs=1e-3)
    assert found["vce7_250mhz_v"] == pytest.approx(1.45 if worst == (7, "250e6") else 1.27, abs=1e-3)


def test_overdrive_missing_case_fails(bench):
    overdrive_files(bench, {(0, "250e6"): 1.3, (0, "1e9"): 1.3, (7, "250e6"): 1.3})
    assert post.main(OVERDRIVE_ARGUMENTS) == 1


GRID_ARGUMENTS = ["overdrive_grid", "--codes", "0", "--frequencies", "250e6", "--onset", "30e-9", "--burst", "30e-9"]


def grid_file(folder, droop=0.5, tau=50e-9, peak=1.4):
    """A 250 MHz tone of 20 dB gain whose gain drops by droop dB after a burst from 30 to 62 ns and recovers with
    tau; the burst itself is not in the file, as only the small tone's gain is read."""
    times = numpy.arange(0, 560e-9, 0.2e-9)
    stop = 30e-9 + 8 / 250e6
    loss = numpy.where(times < stop, 0.0, droop * numpy.exp(-numpy.clip(times - stop, 0, None) / tau))
    emf = 6.32e-3 * numpy.sin(2 * math.pi * 250e6 * times)
    out = 10 ** ((20 - loss) / 20) * emf / 2
    collector = numpy.where(abs(times - 40e-9) < 1e-9, peak, 1.0)
    rows = numpy.stack([times, emf / 2, -emf / 2, out / 2, -out / 2, collector, 0 * times], 1)
    write(folder / "grid0-250e6.txt", ["time", "v(tp)", "v(tn)", "v(lp)", "v(ln)", "v(c)", "v(e)"], rows)


def test_overdrive_grid_recovery(bench, capsys):
    grid_file(bench)
    assert post.main(GRID_ARGUMENTS) == 0
    found = figures(capsys)
    # one window of four periods, 16 ns, is the resolution
    assert found["recovery0_250mhz_ns"] == pytest.approx(50 * math.log(0.5 / 0.1), abs=20)
    assert found["recovery_ns"] == found["recovery0_250mhz_ns"]
    assert found["vce_peak_v"] == pytest.approx(1.4)


def test_overdrive_grid_recovery_scales_with_the_time_constant(bench, capsys):
    grid_file(bench, tau=100e-9)
    assert post.main(GRID_ARGUMENTS) == 0
    assert figures(capsys)["recovery_ns"] == pytest.approx(100 * math.log(0.5 / 0.1), abs=20)


def test_overdrive_grid_not_recovered_fails(bench):
    grid_file(bench, tau=1e-6)
    assert post.main(GRID_ARGUMENTS) == 1
