import math

import pytest

from aurcol import wake
from aurcol.waveform import WaveformError, settle_time

ROW, SLEEP, MID, END = 4e-6, 6.25e-6, 20e-6, 23e-6
BAND = 1e-3
CLOCK = 62.5e-9
EDGES = (ROW + 16 * CLOCK, MID + 15 * CLOCK, MID + 35 * CLOCK, MID + 36 * CLOCK)


def grid():
    """Uneven time points, fine after each wake and coarse elsewhere, as a simulator would place them."""
    times, time = [], 0.0
    while time < END:
        times.append(time)
        near = min(abs(time - ROW), abs(time - MID))
        time += 2e-9 if near < 2e-6 else 50e-9
    times.append(END)
    return times


def first_order(times, start, size, constant):
    return [size * math.exp(-(time - start) / constant) if time >= start else size for time in times]


def traces(constants, sizes=(0.3, 0.2, 0.1, 0.05)):
    """col settles onto colr and out onto its level with the given time constants, row window first then mid."""
    col_row, out_row, col_mid, out_mid = constants
    times = grid()
    column_step = [a if time < MID else b for time, a, b in
                   zip(times, first_order(times, ROW, sizes[0], col_row), first_order(times, MID, sizes[1], col_mid))]
    out_step = [a if time < MID else b for time, a, b in
                zip(times, first_order(times, ROW, sizes[2], out_row), first_order(times, MID, sizes[3], out_mid))]
    reference = [0.7 for _ in times]
    return times, {
        "v(col)": [0.7 + step for step in column_step],
        "v(colr)": reference,
        "v(out)": [0.8 - step for step in out_step],
        "v(vcl)": [0.8 for _ in times],
        "v(vth)": [1.05 for _ in times],
    }


def figures(constants, sizes=(0.3, 0.2, 0.1, 0.05)):
    times, waves = traces(constants, sizes)
    return wake.wake_figures(times, waves, ROW, SLEEP, MID, BAND)


def write_run(folder, constants):
    times, waves = traces(constants)
    rows = [" time " + " ".join(wake.TRACES)]
    rows += [f" {time:.9e} " + " ".join(f"{waves[name][index]:.9e}" for name in wake.TRACES)
             for index, time in enumerate(times)]
    (folder / "wake.txt").write_text("\n".join(rows) + "\n")
    awake = [" time v(vcl) v(vth)"] + [f" {time:.9e} {waves['v(vcl)'][index]:.9e} {waves['v(vth)'][index]:.9e}"
                                       for index, time in enumerate(times)]
    (folder / "awake.txt").write_text("\n".join(awake) + "\n")
    edges = "".join(f"{name} = {edge}\n" for name, edge in zip(wake.EDGES, EDGES))
    (folder / "run.log").write_text(
        f"row_start_s = {ROW}\nsleep_start_s = {SLEEP}\nmid_start_s = {MID}\nband_v = {BAND}\n" + edges)


def test_first_order_settle():
    found = figures((0.1e-6, 0.08e-6, 0.06e-6, 0.04e-6))
    assert found["col_row_us"] == pytest.approx(0.1 * math.log(0.3 / BAND), rel=0.01)
    assert found["out_row_us"] == pytest.approx(0.08 * math.log(0.1 / BAND), rel=0.01)
    assert found["col_mid_us"] == pytest.approx(0.06 * math.log(0.2 / BAND), rel=0.01)
    assert found["out_mid_us"] == pytest.approx(0.04 * math.log(0.05 / BAND), rel=0.01)


def test_twice_the_time_constant_doubles_the_time():
    single = figures((0.1e-6, 0.01e-6, 0.01e-6, 0.01e-6))["col_row_us"]
    double = figures((0.2e-6, 0.01e-6, 0.01e-6, 0.01e-6))["col_row_us"]
    assert double == pytest.approx(2 * single, rel=0.01)


@pytest.mark.parametrize("slowest", range(4))
def test_worst_of_the_four_in_every_place(slowest):
    constants = [0.03e-6, 0.05e-6, 0.04e-6, 0.06e-6]
    constants[slowest] = 0.15e-6
    found = figures(tuple(constants), sizes=(0.1, 0.1, 0.1, 0.1))
    names = ["col_row_us", "out_row_us", "col_mid_us", "out_mid_us"]
    assert found["wake_us"] == pytest.approx(0.15 * math.log(0.1 / BAND), rel=0.01)
    assert found["wake_us"] == found[names[slowest]]
    assert all(found[name] < found["wake_us"] for index, name in enumerate(names) if index != slowest)


def test_vcl_kick_is_read_in_its_own_window():
    times, waves = traces((0.1e-6,) * 4)
    waves["v(vcl)"] = [0.8 + (0.02 if MID < time < MID + 0.1e-6 else 0.0) for time in times]
    found = wake.wake_figures(times, waves, ROW, SLEEP, MID, BAND)
    assert found["vcl_dev_mid_mv"] == pytest.approx(20.0, rel=1e-6)
    assert found["vcl_dev_row_mv"] == pytest.approx(0.0, abs=1e-9)


def stepped(times, levels):
    """A trace that holds each level from its time on, levels given as (time, volts) in rising time."""
    trace = []
    for time in times:
        trace.append([volts for start, volts in levels if start <= time][-1])
    return trace


def standby(times, waves, awake=None):
    reference = awake if awake is not None else {"v(vcl)": waves["v(vcl)"], "v(vth)": waves["v(vth)"]}
    return wake.standby_figures(times, waves, times, reference, *EDGES)


@pytest.mark.parametrize("long_shift, short_shift", [(0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3)])
def test_vcl_shift_takes_the_worse_clamp_opening(long_shift, short_shift):
    times, waves = traces((0.1e-6,) * 4)
    cl_l_open, cl_s_open, compare, s0 = EDGES
    waves["v(vcl)"] = stepped(times, [(0.0, 0.8 + long_shift), (cl_l_open + 0.1e-6, 0.9),
                                      (cl_s_open - 0.1e-6, 0.8 - short_shift), (cl_s_open + 0.1e-6, 0.8)])
    assert standby(times, waves)["standby_vcl_shift_mv"] == pytest.approx(0.3, rel=1e-6)


def test_vth_error_is_what_the_standby_adds_at_the_comparator_edge():
    times, waves = traces((0.1e-6,) * 4)
    cl_l_open, cl_s_open, compare, s0 = EDGES
    lag = [1.05 - 0.004 * math.exp(-(time - MID) / 1e-6) if time > MID else 1.05 for time in times]
    awake = {"v(vcl)": list(waves["v(vcl)"]), "v(vth)": lag}
    waves["v(vth)"] = [value - 0.02 * math.exp(-(time - MID) / 1e-6) if time > MID else value
                       for time, value in zip(times, lag)]
    found = standby(times, waves, awake)
    assert found["standby_vth_error_mv"] == pytest.approx(20.0 * math.exp(-(compare - MID) / 1e-6), rel=0.01)
    assert standby(times, awake)["standby_vth_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_vth_is_judged_against_the_long_clamp_level():
    # vcl and vth both move by 0.5 mV after the sleep, so the threshold over vcl holds but x_l, clamped before, does not
    times, waves = traces((0.1e-6,) * 4)
    awake = {"v(vcl)": list(waves["v(vcl)"]), "v(vth)": list(waves["v(vth)"])}
    waves["v(vcl)"] = [0.8 + (0.5e-3 if time > MID else 0.0) for time in times]
    waves["v(vth)"] = [value + 0.25 for value in waves["v(vcl)"]]
    awake["v(vth)"] = [0.8 + 0.25 for _ in times]
    found = standby(times, waves, awake)
    assert found["standby_vth_error_mv"] == pytest.approx(0.5, rel=1e-6)
    assert found["standby_vcl_shift_mv"] == pytest.approx(0.5, rel=1e-6)


def test_edges_out_of_order_fail():
    times, waves = traces((0.1e-6,) * 4)
    cl_l_open, cl_s_open, compare, s0 = EDGES
    with pytest.raises(WaveformError):
        wake.standby_figures(times, waves, times, waves, cl_l_open, cl_s_open, s0, compare)


def test_missing_reference_run_fails(tmp_path, capsys):
    write_run(tmp_path, (0.1e-6,) * 4)
    (tmp_path / "awake.txt").unlink()
    assert wake.main([str(tmp_path)]) != 0
    assert "wake_us" not in capsys.readouterr().out


def test_settled_from_the_start_reads_zero():
    times = [index * 1e-8 for index in range(100)]
    assert settle_time(times, [0.0] * 100, BAND, 0.2e-6, 0.9e-6) == 0.0


def test_never_settling_reads_the_whole_window():
    times = [index * 1e-8 for index in range(100)]
    assert settle_time(times, [0.01] * 100, BAND, 0.2e-6, 0.9e-6) == pytest.approx(0.7e-6)


def test_windows_out_of_order_fail():
    times, waves = traces((0.1e-6,) * 4)
    with pytest.raises(WaveformError):
        wake.wake_figures(times, waves, ROW, MID, SLEEP, BAND)


def test_command_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path, (0.1e-6, 0.08e-6, 0.06e-6, 0.04e-6))
    assert wake.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"col_row_us", "out_row_us", "col_mid_us", "out_mid_us", "wake_us", "vcl_dev_row_mv",
                            "vcl_dev_mid_mv", "standby_vcl_shift_mv", "standby_vth_error_mv"}
    assert float(printed["wake_us"]) == pytest.approx(0.1 * math.log(0.3 / BAND), rel=0.01)


def test_missing_waveform_fails(tmp_path, capsys):
    write_run(tmp_path, (0.1e-6,) * 4)
    (tmp_path / "wake.txt").unlink()
    assert wake.main([str(tmp_path)]) != 0
    assert "wake_us" not in capsys.readouterr().out


def test_missing_timing_fails(tmp_path, capsys):
    write_run(tmp_path, (0.1e-6,) * 4)
    (tmp_path / "run.log").write_text("row_start_s = 4e-06\nband_v = 0.001\n")
    assert wake.main([str(tmp_path)]) != 0
    assert "wake_us" not in capsys.readouterr().out


def test_garbled_waveform_fails(tmp_path, capsys):
    write_run(tmp_path, (0.1e-6,) * 4)
    path = tmp_path / "wake.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0] + " x"
    path.write_text("\n".join(lines) + "\n")
    assert wake.main([str(tmp_path)]) != 0
    assert "wake_us" not in capsys.readouterr().out


def test_truncated_waveform_fails(tmp_path, capsys):
    write_run(tmp_path, (0.1e-6,) * 4)
    path = tmp_path / "wake.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200]) + "\n")
    assert wake.main([str(tmp_path)]) != 0
    assert "wake_us" not in capsys.readouterr().out
