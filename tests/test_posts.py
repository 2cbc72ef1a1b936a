import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))

import stab  # noqa: E402
import start  # noqa: E402
from correlation import MeasureError  # noqa: E402

FREQUENCY = np.logspace(4, 9.5, 56)


def write_loop(folder, loop, gain, pole, second=None):
    # both injections see the loop gain, which Tian's formula then gives back
    loop_gain = gain / (1 + 1j * FREQUENCY / pole)
    if second:
        loop_gain /= 1 + 1j * FREQUENCY / second
    a = loop_gain
    # with equal ratios r, Tian gives (r^2 - 1)/(2r + 2) = (r - 1)/2, so r = 2T + 1
    voltage_ratio = 2 * a + 1
    current_ratio = 2 * a + 1
    for name, ratio in (("voltage", voltage_ratio), ("current", current_ratio)):
        rows = "\n".join(f"{f:.6e} {r.real:.9e} {r.imag:.9e}" for f, r in zip(FREQUENCY, ratio))
        (folder / f"{name}_{loop}.txt").write_text("frequency re im\n" + rows + "\n")


def test_tian_joins_equal_injections():
    loop_gain = np.array([10 + 1j, 3 - 2j])
    assert stab.read_tian.__module__ == "stability"
    from stability import tian
    assert tian(loop_gain, loop_gain) == pytest.approx((loop_gain**2 - 1) / (2 * loop_gain + 2))


@pytest.mark.parametrize("worst", ["cmi", "bias"])
def test_least_margin_of_the_other_loops_in_either_place(tmp_path, capsys, worst):
    for loop in ("amp", "cm") + stab.OTHER_LOOPS:
        write_loop(tmp_path, loop, 1000, 1e5)
    write_loop(tmp_path, worst, 1000, 1e5, second=1e8)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1.5\n")
    stab.main(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_amp_deg"]) == pytest.approx(90, abs=1)
    assert float(printed[f"pm_{worst}_deg"]) == pytest.approx(51.8, abs=1)
    assert float(printed["pm_loops_deg"]) == pytest.approx(float(printed[f"pm_{worst}_deg"]))


def test_positive_feedback_loop_fails(tmp_path, capsys):
    for loop in ("amp", "cm") + stab.OTHER_LOOPS:
        write_loop(tmp_path, loop, 1000, 1e5)
    write_loop(tmp_path, "bias", -1000, 1e5)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1.5\n")
    stab.main(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_bias_deg"]) <= 0
    assert float(printed["pm_loops_deg"]) <= 0
    assert float(printed["pm_amp_deg"]) > 55


def start_run(folder, slow_port):
    # port currents that settle at once but one, which settles 2 us after the ramp
    tramp, t_slow, t_fast, stop = 1e-6, 11e-6, 21e-6, 31e-6
    time = np.linspace(0, stop, 3101)
    columns = []
    for name in start.PORTS:
        current = np.where(time > tramp, 10e-6, 0.0)
        if name == slow_port:
            current = np.where(time > tramp + 2e-6, 10e-6, 5e-6 * (time > tramp))
        columns.append(current)
    columns.append(np.where(time > tramp, 300e-6, 0.0))
    columns.append(np.where(time > tramp, 0.45, 0.0))
    data = np.column_stack([np.column_stack([time, c]) for c in columns])
    np.savetxt(folder / "samples.txt", data)
    (folder / "timing.txt").write_text(f"tramp = {tramp}\nt_slow = {t_slow}\nt_fast = {t_fast}\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 2.0\n")


@pytest.mark.parametrize("slow_port", ["ibconv", "ibcas"])
def test_ready_time_is_the_slowest_port_in_either_place(tmp_path, capsys, slow_port):
    start_run(tmp_path, slow_port)
    start.main(str(tmp_path), os.path.join(os.path.dirname(__file__), "..", "rtl", "dowtap_seq.sv"))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ready_us"]) == pytest.approx(2.0, abs=0.02)
    assert float(printed[f"{slow_port}_us"]) == pytest.approx(2.0, abs=0.02)


def test_dead_port_prints_1000(tmp_path, capsys):
    start_run(tmp_path, "ibamp")
    data = np.loadtxt(tmp_path / "samples.txt")
    data[:, 2 * start.PORTS.index("ibamp") + 1] = 1e-6
    np.savetxt(tmp_path / "samples.txt", data)
    start.main(str(tmp_path), os.path.join(os.path.dirname(__file__), "..", "rtl", "dowtap_seq.sv"))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ready_us"]) == 1000
