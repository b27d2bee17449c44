import numpy as np
import pytest

from yucca import post

F = 31.6e3


def write(path, names, columns):
    """A table as ngspice's wrdata writes it; a complex column becomes two equal names."""
    header, body = [], []
    for name, column in zip(names, columns):
        if np.iscomplexobj(column):
            header += [name, name]
            body += [column.real, column.imag]
        else:
            header.append(name)
            body.append(column)
    rows = np.column_stack(body)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def run(capsys, argv):
    code = post.main(argv)
    out, err = capsys.readouterr()
    figures = dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in out.splitlines())
    return code, figures, err


def loop(margin_pole):
    f = np.logspace(2, 9, 141)
    s = 2j * np.pi * f
    return f, 1e7 / s / (1 + s / (2 * np.pi * margin_pole))


@pytest.mark.parametrize("order", [("a05", "a07"), ("a07", "a05")])
def test_stab_prints_the_least_margin_in_either_order(tmp_path, capsys, order):
    poles = dict(zip(order, (3e6, 3e7)))
    for code, pole in poles.items():
        f, t = loop(pole)
        write(tmp_path / f"loop_port_{code}.txt", ["frequency", "t"], [f, t])
    f, t = loop(1e8)
    write(tmp_path / "loop_diffint_a05.txt", ["frequency", "t"], [f, t])
    code, figures, _ = run(capsys, ["--dir", str(tmp_path), "stab"])
    assert code == 0
    low = figures[f"pm_port_{order[0]}"]
    assert figures["pm_port_deg"] == min(low, figures[f"pm_port_{order[1]}"]) == low
    assert figures["pm_diff_deg"] == figures["pm_diffint_a05"]


def test_stab_fails_without_tables_or_on_an_unstable_loop(tmp_path, capsys):
    code, _, err = run(capsys, ["--dir", str(tmp_path), "stab"])
    assert code == 1 and "no loop gain table" in err
    f = np.logspace(2, 9, 141)
    s = 2j * np.pi * f
    write(tmp_path / "loop_port_a05.txt", ["frequency", "t"], [f, 1e3 / ((s / (2 * np.pi * 1e3) - 1) * (1 + s / 6e6))])
    code, figures, err = run(capsys, ["--dir", str(tmp_path), "stab", "--groups", "port"])
    # the refused loop's row gets no figure, so it fails; the post itself ends cleanly, so the deck's own figures stand
    assert code == 0 and figures == {} and ("not stable" in err or "sign" in err)


def test_stab_names_the_refused_loop(tmp_path, capsys):
    f, t = loop(3e7)
    write(tmp_path / "loop_port_a05.txt", ["frequency", "t"], [f, t])
    write(tmp_path / "loop_diffint_a07.txt", ["frequency", "t"], [f, -t])
    code, figures, err = run(capsys, ["--dir", str(tmp_path), "stab"])
    assert "loop_diffint_a07.txt" in err and "sign" in err
    # the port group was read; the diff group, with one loop refused, gets no least margin
    assert code == 0 and "pm_port_deg" in figures and "pm_diff_deg" not in figures and "pm_diffint_a07" not in figures


def test_func_phase_magnitude_and_order(tmp_path, capsys):
    t = np.linspace(0, 20 / F, 8001)
    current = 1e-6 * np.sin(2 * np.pi * F * t)
    port = 45e3 * 1e-6 * np.sin(2 * np.pi * F * t - np.radians(27))
    ready = np.where(t > 4 / F, 1.2, 0.0)
    write(tmp_path / "func.txt", ["time", "v(p)", "v(n)", "i(vport)", "v(ready)", "alpha"],
          [t, port + 0.6, np.full_like(t, 0.6), current, ready, np.full_like(t, 0.3)])
    code, figures, _ = run(capsys, ["--dir", str(tmp_path), "func", "--frequency", str(F), "--start", str(5 / F), "--cycles", "10"])
    assert code == 0
    assert figures["zmag_kohm"] == pytest.approx(45, rel=2e-3)
    assert figures["phase_deg"] == pytest.approx(-27, abs=0.1)
    assert figures["phase_err_deg"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("ready_at", [6 / F, 14.5 / F])
def test_func_fails_when_ready_rises_inside_the_window(tmp_path, capsys, ready_at):
    t = np.linspace(0, 20 / F, 8001)
    current = 1e-6 * np.sin(2 * np.pi * F * t)
    ready = np.where(t > ready_at, 1.2, 0.0)
    write(tmp_path / "func.txt", ["time", "v(p)", "v(n)", "i(vport)", "v(ready)", "alpha"],
          [t, 0.6 + 0.045 * current / 1e-6, np.full_like(t, 0.6), current, ready, np.full_like(t, 0.5)])
    code, _, err = run(capsys, ["--dir", str(tmp_path), "func", "--frequency", str(F), "--start", str(5 / F), "--cycles", "10"])
    assert code == 1 and "READY is low" in err


def test_func_fails_when_the_run_ends_inside_the_window(tmp_path, capsys):
    t = np.linspace(0, 12 / F, 4001)
    current = 1e-6 * np.sin(2 * np.pi * F * t)
    write(tmp_path / "func.txt", ["time", "v(p)", "v(n)", "i(vport)", "v(ready)", "alpha"],
          [t, 0.6 + 0.045 * current / 1e-6, np.full_like(t, 0.6), current, np.full_like(t, 1.2), np.full_like(t, 0.5)])
    code, _, err = run(capsys, ["--dir", str(tmp_path), "func", "--frequency", str(F), "--start", str(5 / F), "--cycles", "10"])
    assert code == 1 and "ends before" in err


def test_func_fails_on_a_missing_column(tmp_path, capsys):
    t = np.linspace(0, 20 / F, 801)
    write(tmp_path / "func.txt", ["time", "v(p)", "v(n)"], [t, t, t])
    code, _, err = run(capsys, ["--dir", str(tmp_path), "func", "--frequency", str(F), "--start", "0", "--cycles", "10"])
    assert code == 1 and "no column" in err


def test_thd_from_the_port_voltage(tmp_path, capsys):
    t = np.linspace(0, 20 / F, 40001)
    w = 2 * np.pi * F
    write(tmp_path / "thd.txt", ["time", "v(p)", "v(n)"],
          [t, 0.6 + 0.05 * np.sin(w * t) + 0.0005 * np.sin(3 * w * t), np.full_like(t, 0.6)])
    code, figures, _ = run(capsys, ["--dir", str(tmp_path), "thd", "--frequency", str(F), "--start", str(5 / F), "--cycles", "10"])
    assert code == 0 and figures["thd_dbc"] == pytest.approx(-40, abs=0.1)


def test_thd_fails_on_a_garbled_table(tmp_path, capsys):
    (tmp_path / "thd.txt").write_text("time v(p) v(n)\n0 1 2\n1e-6 x 2\n")
    code, _, err = run(capsys, ["--dir", str(tmp_path), "thd", "--frequency", str(F), "--start", "0", "--cycles", "1"])
    assert code == 1 and "not a number" in err


def write_settled(tmp_path, final):
    """The settled state's table, as the settled deck's wrdata writes it after the run."""
    (tmp_path / "settled").mkdir(exist_ok=True)
    (tmp_path / "settled" / "settled.txt").write_text(f"final\n{final:.9e}\n")


def wake_table(tmp_path, slow_line):
    """Two wakes: EN rises at 10 us and 60 us; the figures must be those of the second."""
    t = np.linspace(0, 400e-6, 40001)
    enable = np.where((t > 10e-6) & (t < 20e-6) | (t > 60e-6), 1.2, 0.0)
    after = np.clip(t - 60e-6, 0, None)
    fast = np.where(t > 60e-6, 2e-6 * (1 - np.exp(-after / 1e-6)), 0.0)
    slow = np.where(t > 60e-6, 0.1e-6 * (1 - np.exp(-after / 3e-6)), 0.0)
    port = np.where(t > 60e-6, 20e-3 * np.exp(-after / 40e-6), 20e-3)
    reference = np.where(t > 60e-6, 0.62 - 20e-3 * np.exp(-after / 0.5e-6), 0.6)
    columns = {"ib_f": fast, "ib_beta": slow} if slow_line else {"ib_f": fast}
    acq = np.where((t > 60e-6) & (t < 252e-6), 1.2, 0.0)
    write(tmp_path / "wake.txt", ["time", "v(en)", "v(p)", "v(n)", "vr", "v(xdut.acq)", *columns],
          [t, enable, 0.6 + port, np.full_like(t, 0.6), reference, acq, *columns.values()])
    write_settled(tmp_path, 0.0)


def test_wake_settling_of_the_second_wake(tmp_path, capsys):
    wake_table(tmp_path, slow_line=True)
    code, figures, _ = run(capsys, ["--dir", str(tmp_path), "wake"])
    assert code == 0
    assert figures["bias_settle_us"] == pytest.approx(3 * np.log(100), rel=1e-2)
    assert figures["port_settle_us"] == pytest.approx(40 * np.log(10), rel=1e-2)
    assert figures["vr_settle_us"] == pytest.approx(0.5 * np.log(20), rel=1e-2)


def acquisition_table(tmp_path, final, tail):
    """One wake at 60 us: ACQ high for 192 us; the port settles towards final with 40 us and, if tail, a slow part
    of 3 mV with the settled servo's 3 ms, so that the run's last sample is not final."""
    t = np.linspace(0, 400e-6, 40001)
    enable = np.where(t > 60e-6, 1.2, 0.0)
    after = np.clip(t - 60e-6, 0, None)
    port = final + 20e-3 * np.exp(-after / 40e-6) + (3e-3 * np.exp(-after / 3e-3) if tail else 0.0)
    acq = np.where((t > 60e-6) & (t < 252e-6), 1.2, 0.0)
    line = np.where(t > 60e-6, 2e-6 * (1 - np.exp(-after / 1e-6)), 0.0)
    reference = np.where(t > 60e-6, 0.62 - 20e-3 * np.exp(-after / 0.5e-6), 0.6)
    write(tmp_path / "wake.txt", ["time", "v(en)", "v(p)", "v(n)", "vr", "v(xdut.acq)", "ib_f"],
          [t, enable, 0.6 + port, np.full_like(t, 0.6), reference, acq, line])
    write_settled(tmp_path, final)


def test_wake_acquisition_readings(tmp_path, capsys):
    acquisition_table(tmp_path, final=0.5e-3, tail=False)
    code, figures, _ = run(capsys, ["--dir", str(tmp_path), "wake", "--edge", "1"])
    assert code == 0
    assert figures["acq_fall_us"] == pytest.approx(192, abs=0.05)
    assert figures["port_final_mv"] == pytest.approx(0.5)
    assert figures["acq_settle_err_mv"] == pytest.approx(20 * np.exp(-192 / 40), rel=1e-3)
    assert figures["acq_step_mv"] == pytest.approx(20 * (np.exp(-192 / 40) - np.exp(-202 / 40)), rel=1e-3)
    assert figures["port_at_250us_mv"] == pytest.approx(0.5 + 20 * np.exp(-250 / 40), rel=1e-3)
    assert figures["port_settle_us"] == pytest.approx(40 * np.log(10), rel=1e-2)


def test_wake_port_against_the_settled_state_not_the_last_sample(tmp_path, capsys):
    # with the slow tail the port ends 2.7 mV from the settled state: it has not settled within 2 mV, although it
    # stays within 2 mV of its own last sample from about 100 us on
    acquisition_table(tmp_path, final=0.0, tail=True)
    code, _, err = run(capsys, ["--dir", str(tmp_path), "wake", "--edge", "1"])
    assert code == 1 and "outside its band at the end" in err


def test_wake_fails_without_the_settled_state(tmp_path, capsys):
    t = np.linspace(0, 400e-6, 4001)
    enable = np.where(t > 60e-6, 1.2, 0.0)
    write(tmp_path / "wake.txt", ["time", "v(en)", "v(p)", "v(n)", "vr", "v(xdut.acq)", "ib_f"],
          [t, enable, np.full_like(t, 0.6), np.full_like(t, 0.6), np.full_like(t, 0.6), enable,
           np.where(t > 60e-6, 1e-6, 0.0)])
    code, _, err = run(capsys, ["--dir", str(tmp_path), "wake", "--edge", "1"])
    assert code == 1 and "settled.txt is missing" in err


def test_wake_fails_without_the_reference_column(tmp_path, capsys):
    t = np.linspace(0, 100e-6, 1001)
    enable = np.where(t > 10e-6, 1.2, 0.0)
    write(tmp_path / "wake.txt", ["time", "v(en)", "v(p)", "v(n)", "ib_f"],
          [t, enable, np.full_like(t, 0.6), np.full_like(t, 0.6), np.where(t > 10e-6, 1e-6, 0.0)])
    code, _, err = run(capsys, ["--dir", str(tmp_path), "wake", "--edge", "1"])
    assert code == 1 and "vr" in err


def test_wake_fails_with_one_wake_only(tmp_path, capsys):
    wake_table(tmp_path, slow_line=False)
    code, _, err = run(capsys, ["--dir", str(tmp_path), "wake", "--edge", "3"])
    assert code == 1 and "rises 2 times" in err


def test_wake_follows_the_third_edge_after_an_aborted_rise(tmp_path, capsys):
    t = np.linspace(0, 400e-6, 400001)
    enable = np.where((t > 10e-6) & (t < 20e-6) | (t > 30e-6) & (t < 30.004e-6) | (t > 60e-6), 1.2, 0.0)
    after = np.clip(t - 60e-6, 0, None)
    line = np.where(t > 60e-6, 2e-6 * (1 - np.exp(-after / 2e-6)), 0.0)
    port = np.where(t > 60e-6, 20e-3 * np.exp(-after / 30e-6), 20e-3)
    reference = np.where(t > 60e-6, 0.6 + 30e-3 * (1 - np.exp(-after / 1e-6)), 0.6)
    acq = np.where((t > 60e-6) & (t < 252e-6), 1.2, 0.0)
    write(tmp_path / "wake.txt", ["time", "v(en)", "v(p)", "v(n)", "vr", "v(xdut.acq)", "ib_f"],
          [t, enable, 0.6 + port, np.full_like(t, 0.6), reference, acq, line])
    write_settled(tmp_path, 0.0)
    code, figures, _ = run(capsys, ["--dir", str(tmp_path), "wake", "--edge", "3"])
    assert code == 0
    assert figures["bias_settle_us"] == pytest.approx(2 * np.log(100), rel=1e-2)
    assert figures["port_settle_us"] == pytest.approx(30 * np.log(10), rel=1e-2)
    assert figures["vr_settle_us"] == pytest.approx(np.log(30), rel=1e-2)
    code, figures, _ = run(capsys, ["--dir", str(tmp_path), "wake", "--edge", "2"])
    assert code == 0 and figures["port_settle_us"] > 30 * np.log(10) + 25
