import math

import pytest

from aurcol import biasstab, stability
from loopcases import exact, sweep, write_loop

STEP, CLIP, NEXT, END = 1e-6, 4e-6, 6.0625e-6, 9.0625e-6
BAND = 0.5e-3


def response(settle_constant, recover_constant):
    """A 0.3 V first-order step at STEP, a clipped level at CLIP, back to 0.8 V, then 0.3 V up again at NEXT."""
    times = [index * 2e-9 for index in range(int(END / 2e-9) + 1)]
    values = []
    for time in times:
        if time < STEP:
            values.append(0.8)
        elif time < CLIP:
            values.append(1.1 - 0.3 * math.exp(-(time - STEP) / settle_constant))
        elif time < NEXT:
            values.append(1.5)
        else:
            values.append(1.1 - 0.3 * math.exp(-(time - NEXT) / recover_constant))
    return times, values


def write_run(folder, settle_constant=0.05e-6, recover_constant=0.08e-6):
    times, values = response(settle_constant, recover_constant)
    rows = [" time v(aout2)"] + [f" {time:.9e} {value:.9e}" for time, value in zip(times, values)]
    (folder / "settle.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(f"step_s = {STEP}\nclip_s = {CLIP}\nnext_s = {NEXT}\nsettle_band_v = {BAND}\n")
    write_loop(folder / "loop_adc.txt", sweep([1e3, 1e6], 1000.0))
    write_loop(folder / "loop_light.txt", sweep([1e3, 2e6], 1000.0))


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_first_order_settling_and_recovery():
    times, values = response(0.05e-6, 0.08e-6)
    settle, recover = stability.settling(times, values, STEP, CLIP, NEXT, BAND)
    assert settle == pytest.approx(0.05e-6 * math.log(0.3 / BAND), rel=0.01)
    assert recover == pytest.approx(0.08e-6 * math.log(0.3 / BAND), rel=0.01)


def test_settling_and_recovery_are_not_swapped():
    times, values = response(0.08e-6, 0.05e-6)
    settle, recover = stability.settling(times, values, STEP, CLIP, NEXT, BAND)
    assert settle > recover


def test_stability_command(tmp_path, capsys):
    write_run(tmp_path)
    assert stability.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["phase_margin_deg"] == pytest.approx(exact([1e3, 1e6], 1000.0)[0], abs=0.2)
    assert found["phase_margin_light_deg"] == pytest.approx(exact([1e3, 2e6], 1000.0)[0], abs=0.2)
    assert found["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert found["ugf_mhz"] == pytest.approx(exact([1e3, 1e6], 1000.0)[1] / 1e6, rel=0.01)
    assert "settle_us" not in found


def test_settle_command(tmp_path, capsys):
    write_run(tmp_path)
    assert stability.settle_main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["settle_us"] == pytest.approx(0.05 * math.log(0.3 / BAND), rel=0.01)
    assert found["recover_us"] == pytest.approx(0.08 * math.log(0.3 / BAND), rel=0.01)


@pytest.mark.parametrize("absent", ["loop_adc.txt", "loop_light.txt"])
def test_stability_missing_input_fails(tmp_path, capsys, absent):
    write_run(tmp_path)
    (tmp_path / absent).unlink()
    assert stability.main([str(tmp_path)]) != 0
    assert "phase_margin" not in capsys.readouterr().out


@pytest.mark.parametrize("absent", ["settle.txt", "run.log"])
def test_settle_missing_input_fails(tmp_path, capsys, absent):
    write_run(tmp_path)
    (tmp_path / absent).unlink()
    assert stability.settle_main([str(tmp_path)]) != 0
    assert "settle_us" not in capsys.readouterr().out


def test_stability_garbled_sweep_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "loop_adc.txt"
    path.write_text(path.read_text().replace("e+00", "e+0x", 3))
    assert stability.main([str(tmp_path)]) != 0
    assert "phase_margin_deg" not in capsys.readouterr().out


def write_biasstab(folder):
    """Six loops whose second pole sets each a different margin, in the order of biasstab.SWEEPS."""
    seconds = {}
    for index, (name, file) in enumerate(biasstab.SWEEPS.items()):
        seconds[name] = 0.5e6 * (index + 1)
        write_loop(folder / file, sweep([1e3, seconds[name]], 1000.0))
    return seconds


def test_biasstab_reads_each_loop_into_its_figure(tmp_path, capsys):
    seconds = write_biasstab(tmp_path)
    assert biasstab.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    for name, second in seconds.items():
        assert found[name] == pytest.approx(exact([1e3, second], 1000.0)[0], abs=0.2)
    assert len(set(round(found[name]) for name in seconds)) == len(seconds)


@pytest.mark.parametrize("absent", list(biasstab.SWEEPS.values()))
def test_biasstab_missing_sweep_fails(tmp_path, capsys, absent):
    write_biasstab(tmp_path)
    (tmp_path / absent).unlink()
    assert biasstab.main([str(tmp_path)]) != 0
    assert "_deg" not in capsys.readouterr().out


def test_biasstab_loop_that_never_crosses_fails(tmp_path, capsys):
    write_biasstab(tmp_path)
    write_loop(tmp_path / "loop_well.txt", sweep([1e3], 0.5))
    assert biasstab.main([str(tmp_path)]) != 0
    assert "well_loop_pm_deg" not in capsys.readouterr().out
