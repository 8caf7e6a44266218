import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from khotsense import post
from signals import step_response

ROOT = pathlib.Path(__file__).resolve().parent.parent
KELVIN = 273.15


def write_table(path, names, columns):
    rows = [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_events(path, events):
    path.write_text("".join(f"{name} {value:.10g}\n" for name, value in events.items()))


def uneven_time(stop, *dense):
    pieces = [np.linspace(0, stop, 4001)] + [np.linspace(low, high, 4001) for low, high in dense]
    return np.unique(np.concatenate(pieces))


def ratio_law(temperature):
    return 1 / (400.0 / (temperature + KELVIN) - 0.46)


# synthetic benches

def core_temp(folder):
    temperature = np.arange(0.0, 71.0)
    ictat = 100e-9 * (1 - 0.002 * (temperature - 27))
    write_table(folder / "core_temp.dat", ["temp-sweep", "iptat", "ictat", "ptat_loop", "ctat_loop"], [
        temperature, ratio_law(temperature) * ictat, ictat,
        100e-9 + 0.5e-9 * temperature, 110e-9 - 0.3e-9 * temperature])


def core_supply(folder):
    vdd = np.round(np.arange(1.1, 1.5001, 0.01), 4)
    ratio = np.full(vdd.size, 1.15)
    ratio[[10, 30]] = (1.149, 1.152)
    write_table(folder / "core_supply_vdd.dat", ["v-sweep", "ictat", "iptat", "ptat_loop", "ctat_loop"], [
        vdd, np.full(vdd.size, 100e-9), ratio * 100e-9, 90e-9 + 20e-9 * vdd, 120e-9 - 20e-9 * vdd])
    temperature = np.arange(22.0, 33.0)
    write_table(folder / "core_supply_temp.dat", ["temp-sweep", "iptat", "ictat", "ptat_loop", "ctat_loop"], [
        temperature, (1.15 + 0.003 * (temperature - 27)) * 100e-9, np.full(temperature.size, 100e-9),
        np.full(temperature.size, 100e-9), np.full(temperature.size, 100e-9)])


def overshoot_of(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


def loops(folder):
    time = uneven_time(5e-3, (1e-3, 1.1e-3), (3e-3, 3.1e-3))
    write_table(folder / "loops.dat", ["time", "ctat_loop", "ptat_loop"], [
        time, step_response(time, 3e-3, 80e-9, -4e-9, 0.7),
        step_response(time, 1e-3, 100e-9, 5e-9, 0.456) + step_response(time, 3e-3, 0.0, -2e-9, 0.9)])
    write_events(folder / "loops.events", {"ptat_step_s": 1e-3, "ctat_step_s": 3e-3, "end_s": 5e-3})


def rise(time, start, stop, final, tau):
    return np.where((time >= start) & (time <= stop), final * (1 - np.exp(-(time - start) / tau)), 0.0)


def startup(folder):
    time = uneven_time(1e-3, (10e-6, 200e-6), (580e-6, 585e-6), (600e-6, 800e-6))
    ptat = rise(time, 10e-6, 500e-6, 100e-9, 20e-6) + rise(time, 600e-6, 1.1e-3, 105e-9, 15e-6)
    ctat = rise(time, 10e-6, 500e-6, 80e-9, 10e-6) + rise(time, 600e-6, 1.1e-3, 78e-9, 25e-6)
    startup_current = 0.5e-9 + np.where(time < 60e-6, 50e-9, 0.0)
    powered_down = (time >= 500e-6) & (time <= 600e-6)
    analog = np.where(powered_down, 10e-9 - 8e-9 * (time - 500e-6) / 100e-6, 1e-6)
    write_table(folder / "startup.dat", ["time", "ptat_loop", "ctat_loop", "istartup", "ianalog"],
                [time, ptat, ctat, startup_current, analog])
    write_events(folder / "startup.events", {"ramp_start_s": 10e-6, "ramp_end_s": 110e-6, "enable_low_s": 500e-6,
                                             "enable_high_s": 600e-6, "end_s": 1e-3})


def logic(time, vdd, edges):
    knots, levels = [0.0], [0.0]
    for edge in edges:
        knots += [edge, edge + 10e-9]
        levels += [levels[-1], vdd - levels[-1]]
    return np.interp(time, knots, levels)


def convert(folder):
    time = np.unique(np.concatenate([np.linspace(0, 1e-3, 20001), np.linspace(50e-6, 60e-6, 1001),
                                     np.linspace(480e-6, 480.1e-6, 11)]))
    ctat_phase = (time > 55e-6) & (time < 262e-6)
    write_table(folder / "convert.dat", ["time", "start", "ianalog", "done", "sel_in", "run_in", "iptat", "ictat"], [
        time, logic(time, 1.5, [50e-6, 60e-6]), 0.8e-6 + 0.4e-6 * time / 1e-3,
        logic(time, 1.5, [20e-6, 51e-6, 480e-6]), logic(time, 1.5, [260e-6, 481e-6]),
        logic(time, 1.5, [60e-6, 260e-6, 264e-6, 481e-6]),
        np.where(time > 262e-6, 115e-9, 130e-9), np.where(ctat_phase, 100e-9, 90e-9)])
    write_events(folder / "convert.events", {"vdd": 1.5, "window": 32, "n": 37})


def pulses(first, period, last):
    """osc edges: a 200 ns pulse every period from first up to last"""
    rises = np.arange(first, last, period)
    return [edge for rise in rises for edge in (rise, rise + 200e-9)]


def convert_monitor(folder):
    time = np.unique(np.concatenate([np.linspace(0, 1e-3, 20001), np.linspace(50e-6, 60e-6, 1001),
                                     np.linspace(480e-6, 480.1e-6, 11)]))
    ctat_phase = (time > 55e-6) & (time < 262e-6)
    # 6 us periods in the ctat phase and 7.5 us in the monitor phase
    osc = logic(time, 1.5, pulses(61e-6, 6e-6, 259e-6) + pulses(266e-6, 7.5e-6, 479e-6))
    write_table(folder / "convert_monitor.dat",
                ["time", "start", "ianalog", "done", "sel_in", "run_in", "mon_in", "ictat", "isteered", "osc_out"], [
                    time, logic(time, 1.5, [50e-6, 60e-6]), 0.9e-6 + 0.2e-6 * time / 1e-3,
                    logic(time, 1.5, [20e-6, 51e-6, 480e-6]), logic(time, 1.5, [260e-6, 481e-6]),
                    logic(time, 1.5, [60e-6, 260e-6, 264e-6, 481e-6]), logic(time, 1.5, [260e-6, 481e-6]),
                    np.where(ctat_phase, 100e-9, 90e-9), np.where(time > 262e-6, 90e-9, 120e-9), osc])
    write_events(folder / "convert_monitor.events", {"vdd": 1.5, "window": 32, "n": 25})


BENCHES = {"core_temp": core_temp, "core_supply": core_supply, "loops": loops, "startup": startup,
           "convert": convert, "convert_monitor": convert_monitor}


def run(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "khotsense.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def values(bench, folder):
    BENCHES[bench](folder)
    return dict(post.figures(bench, folder))


# figures

def test_core_temp_figures(tmp_path):
    figures = values("core_temp", tmp_path)
    assert figures["residual_degc"] < 1e-4
    assert figures["resolution_degc"] == pytest.approx(1 / (256 * (ratio_law(1.0) - ratio_law(0.0))), rel=1e-5)
    assert figures["ratio_27c"] == pytest.approx(ratio_law(27.0), rel=1e-7)
    assert figures["iptat_na"] == pytest.approx(100 * ratio_law(27.0), rel=1e-7)
    assert figures["ictat_na"] == pytest.approx(100, rel=1e-7)
    assert figures["ptat_loop_na"] == pytest.approx(100, rel=1e-7)
    assert figures["ctat_loop_na"] == pytest.approx(89, rel=1e-7)


def test_core_supply_figures(tmp_path):
    figures = values("core_supply", tmp_path)
    assert figures["shift_degc"] == pytest.approx(1.0, rel=1e-5)
    assert figures["ptat_loop_na"] == pytest.approx(112, rel=1e-7)
    assert figures["ctat_loop_na"] == pytest.approx(90, rel=1e-7)


def test_loops_figures(tmp_path):
    figures = values("loops", tmp_path)
    assert figures["ptat_overshoot_pct"] == pytest.approx(overshoot_of(0.456), rel=1e-3)
    assert figures["ctat_overshoot_pct"] == pytest.approx(overshoot_of(0.7), rel=1e-3)


def test_startup_figures(tmp_path):
    figures = values("startup", tmp_path)
    assert figures["settle_us"] == pytest.approx(20 * math.log(50), rel=1e-4)
    assert figures["restart_us"] == pytest.approx(25 * math.log(50), rel=1e-4)
    assert figures["release_share_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures["powerdown_na"] == pytest.approx(2.8, rel=1e-6)
    assert figures["ptat_loop_na"] == pytest.approx(100, rel=1e-6)
    assert figures["ctat_loop_na"] == pytest.approx(80, rel=1e-6)


@pytest.mark.parametrize("held, settle", [
    (200e-6, 190.0),
    (1e-3, 490.0),
])
def test_startup_waits_for_the_release(held, settle, tmp_path):
    startup(tmp_path)
    rewrite("startup.dat", "istartup", lambda time, value: 23e-9 if time < held else value)(tmp_path)
    figures = dict(post.figures("startup", tmp_path))
    assert figures["settle_us"] == pytest.approx(settle, abs=0.1)


@pytest.mark.parametrize("first, second", [(2e-9, 0.7e-9), (0.7e-9, 2e-9)])
def test_startup_release_share_takes_the_worse_window(first, second, tmp_path):
    startup(tmp_path)
    rewrite("startup.dat", "istartup",
            lambda time, value: value if time < 110e-6 else (first if time < 600e-6 else second))(tmp_path)
    figures = dict(post.figures("startup", tmp_path))
    share = (first / 100e-9, second / 105e-9)
    assert figures["release_share_pct"] == pytest.approx(max(share) * 100, rel=1e-6)


def test_convert_figures(tmp_path):
    figures = values("convert", tmp_path)
    begin, end = 50.005e-6, 480.005e-6
    assert figures["code_error_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert figures["conversion_ms"] == pytest.approx((end - begin) * 1e3, rel=1e-7)
    current = 0.8e-6 + 0.4e-6 * (begin + end) / 2 / 1e-3
    assert figures["analog_power_uw"] == pytest.approx(current * 1.5 * 1e6, rel=1e-6)
    assert figures["n"] == 37
    assert figures["iptat_na"] == pytest.approx(115)
    assert figures["ictat_na"] == pytest.approx(100)


@pytest.mark.parametrize("column", ["iptat", "ictat"])
def test_convert_reads_each_current_in_its_own_phase(column, tmp_path):
    convert(tmp_path)
    rewrite("convert.dat", column, lambda time, value: value * 1.1)(tmp_path)
    figures = dict(post.figures("convert", tmp_path))
    expected = 37 - 32 * 1.15 * (1.1 if column == "iptat" else 1 / 1.1)
    assert figures["code_error_lsb"] == pytest.approx(expected, abs=1e-6)


def test_convert_monitor_figures(tmp_path):
    figures = values("convert_monitor", tmp_path)
    begin, end = 50.005e-6, 480.005e-6
    assert figures["code_error_lsb"] == pytest.approx(25 - 32 * 6 / 7.5, abs=1e-6)
    assert figures["ctat_period_us"] == pytest.approx(6.0, rel=1e-6)
    assert figures["monitor_period_us"] == pytest.approx(7.5, rel=1e-6)
    assert figures["current_error_lsb"] == pytest.approx(25 - 32 * 0.9, abs=1e-9)
    assert figures["conversion_ms"] == pytest.approx((end - begin) * 1e3, rel=1e-7)
    current = 0.9e-6 + 0.2e-6 * (begin + end) / 2 / 1e-3
    assert figures["analog_power_uw"] == pytest.approx(current * 1.5 * 1e6, rel=1e-6)
    assert figures["n"] == 25
    assert figures["imonitor_na"] == pytest.approx(90)
    assert figures["ictat_na"] == pytest.approx(100)


@pytest.mark.parametrize("column, scale", [("isteered", 1.1), ("isteered", 0.9), ("ictat", 1.1), ("ictat", 0.9)])
def test_convert_monitor_reads_each_current_in_its_own_phase(column, scale, tmp_path):
    convert_monitor(tmp_path)
    rewrite("convert_monitor.dat", column, lambda time, value: value * scale)(tmp_path)
    figures = dict(post.figures("convert_monitor", tmp_path))
    expected = 25 - 32 * 0.9 * (scale if column == "isteered" else 1 / scale)
    assert figures["current_error_lsb"] == pytest.approx(expected, abs=1e-6)
    assert figures["code_error_lsb"] == pytest.approx(25 - 32 * 6 / 7.5, abs=1e-6)


def test_convert_monitor_takes_each_period_in_its_own_phase(tmp_path):
    convert_monitor(tmp_path)

    # the monitor phase's pulses moved into the ctat phase's spacing and the reverse
    time = np.loadtxt(tmp_path / "convert_monitor.dat", skiprows=1)[:, 0]
    osc = logic(time, 1.5, pulses(61e-6, 7.5e-6, 259e-6) + pulses(266e-6, 6e-6, 479e-6))
    rewrite("convert_monitor.dat", "osc_out", lambda when, value: float(np.interp(when, time, osc)))(tmp_path)
    figures = dict(post.figures("convert_monitor", tmp_path))
    assert figures["code_error_lsb"] == pytest.approx(25 - 32 * 7.5 / 6, abs=1e-6)


@pytest.mark.parametrize("bench", BENCHES)
def test_post_prints_every_figure(bench, tmp_path):
    BENCHES[bench](tmp_path)
    result = run(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == [name for name, _ in post.figures(bench, tmp_path)]


# inputs that cannot give the figures

def drop_file(name):
    def apply(folder):
        (folder / name).unlink()
    return apply


def edit_line(name, number, change):
    def apply(folder):
        lines = (folder / name).read_text().splitlines()
        lines[number] = change(lines[number])
        (folder / name).write_text("\n".join(lines) + "\n")
    return apply


def keep_lines(name, count):
    def apply(folder):
        lines = (folder / name).read_text().splitlines()
        (folder / name).write_text("\n".join(lines[:count]) + "\n")
    return apply


def drop_event(name, event):
    def apply(folder):
        lines = (folder / name).read_text().splitlines()
        (folder / name).write_text("".join(line + "\n" for line in lines if line.split()[0] != event))
    return apply


def rewrite(name, column, change):
    def apply(folder):
        lines = (folder / name).read_text().splitlines()
        index = lines[0].split().index(column)
        for number in range(1, len(lines)):
            fields = lines[number].split()
            fields[index] = f"{change(float(fields[0]), float(fields[index])):.8e}"
            lines[number] = " ".join(fields)
        (folder / name).write_text("\n".join(lines) + "\n")
    return apply


def swap_lines(name, first, second):
    def apply(folder):
        lines = (folder / name).read_text().splitlines()
        lines[first], lines[second] = lines[second], lines[first]
        (folder / name).write_text("\n".join(lines) + "\n")
    return apply


def garble(line):
    fields = line.split()
    fields[1] = fields[1].replace("e", "x")
    return " ".join(fields)


FAULTS = [
    ("core_temp", "core_temp.dat", drop_file("core_temp.dat"), "missing"),
    ("core_temp", "core_temp.dat", edit_line("core_temp.dat", 0, lambda line: line.replace("ictat", "ictat_x")), "no column ictat"),
    ("core_temp", "core_temp.dat", edit_line("core_temp.dat", 5, garble), "line 6 cannot be read"),
    ("core_temp", "core_temp.dat", edit_line("core_temp.dat", 5, lambda line: line.rsplit(" ", 1)[0]), "line 6 has 4 fields"),
    ("core_temp", "core_temp.dat", edit_line("core_temp.dat", 30, lambda line: line + " 1.0"), "line 31 has 6 fields"),
    ("core_temp", "core_temp.dat", edit_line("core_temp.dat", 30, lambda line: line.replace(line.split()[1], "nan")), "not a number"),
    ("core_temp", "core_temp.dat", keep_lines("core_temp.dat", 2), "fewer than two rows"),
    ("core_temp", "core_temp.dat", edit_line("core_temp.dat", 0, lambda line: ""), "not vector names"),
    ("core_temp", "core_temp.dat", keep_lines("core_temp.dat", 61), "does not cover"),
    ("core_temp", "core_temp.dat", swap_lines("core_temp.dat", 20, 21), "does not increase"),
    ("core_temp", "core_temp.dat", rewrite("core_temp.dat", "ptat_loop", lambda time, value: value * 1e-3), "ptat_loop falls"),
    ("core_temp", "core_temp.dat", rewrite("core_temp.dat", "ctat_loop", lambda time, value: 0.0 if time == 70 else value), "ctat_loop falls"),
    ("core_temp", "core_temp.dat", rewrite("core_temp.dat", "iptat", lambda time, value: -value), "not positive"),
    ("core_temp", "core_temp", rewrite("core_temp.dat", "ptat_loop", lambda time, value: 1e300), "not a number"),
    ("core_temp", "core_temp.dat", rewrite("core_temp.dat", "iptat", lambda time, value: value * 0.99 if time == 40 else value), "does not rise"),
    ("core_supply", "core_supply_vdd.dat", drop_file("core_supply_vdd.dat"), "missing"),
    ("core_supply", "core_supply_temp.dat", drop_file("core_supply_temp.dat"), "missing"),
    ("core_supply", "core_supply_vdd.dat", edit_line("core_supply_vdd.dat", 0, lambda line: line.replace("ptat_loop", "ptat")), "no column ptat_loop"),
    ("core_supply", "core_supply_temp.dat", edit_line("core_supply_temp.dat", 3, garble), "line 4 cannot be read"),
    ("core_supply", "core_supply_vdd.dat", keep_lines("core_supply_vdd.dat", 0), "empty"),
    ("core_supply", "core_supply_vdd.dat", keep_lines("core_supply_vdd.dat", 32), "does not cover"),
    ("core_supply", "core_supply_temp.dat", keep_lines("core_supply_temp.dat", 9), "spans 7 degC"),
    ("core_supply", "core_supply_vdd.dat", rewrite("core_supply_vdd.dat", "ctat_loop", lambda vdd, value: 0.0), "ctat_loop falls"),
    ("core_supply", "core_supply_temp.dat", rewrite("core_supply_temp.dat", "ptat_loop", lambda temperature, value: value * 1e-3), "ptat_loop falls"),
    ("core_supply", "core_supply_temp.dat", rewrite("core_supply_temp.dat", "iptat", lambda temperature, value: 115e-9), "does not change"),
    ("loops", "loops.dat", drop_file("loops.dat"), "missing"),
    ("loops", "loops.events", drop_file("loops.events"), "missing"),
    ("loops", "loops.dat", edit_line("loops.dat", 0, lambda line: line.replace("ctat_loop", "ctat")), "no column ctat_loop"),
    ("loops", "loops.events", drop_event("loops.events", "ctat_step_s"), "no event ctat_step_s"),
    ("loops", "loops.events", edit_line("loops.events", 0, lambda line: line + " s"), "line 1 is not"),
    ("loops", "loops.events", edit_line("loops.events", 1, lambda line: "ctat_step_s 6e-3"), "ctat_step_s is not before"),
    ("loops", "loops.events", edit_line("loops.events", 2, lambda line: line + "\nptat_step_s 2e-3"), "given twice"),
    ("loops", "loops.dat", edit_line("loops.dat", 100, garble), "line 101 cannot be read"),
    ("loops", "loops.dat", keep_lines("loops.dat", 9000), "does not cover"),
    ("loops", "loops.dat", rewrite("loops.dat", "ptat_loop", lambda time, value: 100e-9), "too little"),
    ("loops", "loops.dat", rewrite("loops.dat", "ptat_loop", lambda time, value: 1e308), "no overshoot"),
    ("startup", "startup.dat", drop_file("startup.dat"), "missing"),
    ("startup", "startup.events", drop_file("startup.events"), "missing"),
    ("startup", "startup.dat", edit_line("startup.dat", 0, lambda line: line.replace("istartup", "i_startup")), "no column istartup"),
    ("startup", "startup.events", drop_event("startup.events", "enable_high_s"), "no event enable_high_s"),
    ("startup", "startup.dat", edit_line("startup.dat", 200, garble), "line 201 cannot be read"),
    ("startup", "startup.events", edit_line("startup.events", 3, lambda line: "enable_high_s 400e-6"), "not in time order"),
    ("startup", "startup.dat", keep_lines("startup.dat", 13000), "does not cover"),
    ("startup", "startup.dat", rewrite("startup.dat", "ctat_loop", lambda time, value: value * 1e-3), "never started"),
    ("startup", "startup.dat", rewrite("startup.dat", "ptat_loop", lambda time, value: value if time < 500e-6 else 0.1e-9), "never started"),
    ("convert", "convert.dat", drop_file("convert.dat"), "missing"),
    ("convert", "convert.events", drop_file("convert.events"), "missing"),
    ("convert", "convert.dat", edit_line("convert.dat", 0, lambda line: line.replace("done", "ready")), "no column done"),
    ("convert", "convert.events", drop_event("convert.events", "n"), "no event n"),
    ("convert", "convert.events", edit_line("convert.events", 2, lambda line: "n thirty"), "line 3 is not"),
    ("convert", "convert.dat", edit_line("convert.dat", 10, garble), "line 11 cannot be read"),
    ("convert", "convert.dat", keep_lines("convert.dat", 8000), "done does not rise"),
    ("convert", "convert.dat", rewrite("convert.dat", "ictat", lambda time, value: value * 1e-3), "under 1 nA"),
    ("convert", "convert.dat", edit_line("convert.dat", 0, lambda line: line.replace("sel_in", "sel")), "no column sel_in"),
    ("convert", "convert.dat", rewrite("convert.dat", "sel_in", lambda time, value: 0.0), "sel does not rise"),
    ("convert", "convert.dat", rewrite("convert.dat", "run_in", lambda time, value: value if time < 200e-6 else 0.0), "run does not rise again"),
    ("convert", "convert.dat", rewrite("convert.dat", "run_in", lambda time, value: 0.0), "run does not rise between"),
    ("convert", "convert.events", edit_line("convert.events", 0, lambda line: "vdd 0"), "vdd is not positive"),
    ("convert", "convert.events", edit_line("convert.events", 1, lambda line: "window nan"), "window is not a number"),
    ("convert", "convert.dat", rewrite("convert.dat", "start", lambda time, value: value * 0.3), "start never rises"),
    ("convert_monitor", "convert_monitor.dat", drop_file("convert_monitor.dat"), "missing"),
    ("convert_monitor", "convert_monitor.events", drop_file("convert_monitor.events"), "missing"),
    ("convert_monitor", "convert_monitor.dat", edit_line("convert_monitor.dat", 0, lambda line: line.replace("isteered", "iptat")), "no column isteered"),
    ("convert_monitor", "convert_monitor.dat", edit_line("convert_monitor.dat", 0, lambda line: line.replace("mon_in", "mon")), "no column mon_in"),
    ("convert_monitor", "convert_monitor.events", drop_event("convert_monitor.events", "window"), "no event window"),
    ("convert_monitor", "convert_monitor.dat", edit_line("convert_monitor.dat", 40, garble), "line 41 cannot be read"),
    ("convert_monitor", "convert_monitor.dat", keep_lines("convert_monitor.dat", 8000), "done does not rise"),
    ("convert_monitor", "convert_monitor.dat", rewrite("convert_monitor.dat", "mon_in", lambda time, value: 0.0), "not high through the monitor phase"),
    ("convert_monitor", "convert_monitor.dat", rewrite("convert_monitor.dat", "mon_in", lambda time, value: value if time < 400e-6 else 0.0), "not high through the monitor phase"),
    ("convert_monitor", "convert_monitor.dat", rewrite("convert_monitor.dat", "mon_in", lambda time, value: 1.5 if time < 481e-6 else 0.0), "high in the CTAT phase"),
    ("convert_monitor", "convert_monitor.dat", rewrite("convert_monitor.dat", "isteered", lambda time, value: value * 1e-3), "isteered averages"),
    ("convert_monitor", "convert_monitor.dat", edit_line("convert_monitor.dat", 0, lambda line: line.replace("osc_out", "osc")), "no column osc_out"),
    ("convert_monitor", "convert_monitor.dat", rewrite("convert_monitor.dat", "osc_out", lambda time, value: value if time < 270e-6 else 0.0), "1 rising edge"),
    ("convert_monitor", "convert_monitor.dat", rewrite("convert_monitor.dat", "ictat", lambda time, value: -value), "ictat averages"),
    ("convert_monitor", "convert_monitor.events", edit_line("convert_monitor.events", 0, lambda line: "vdd -1.5"), "vdd is not positive"),
]


@pytest.mark.parametrize("bench, name, fault, reason", FAULTS)
def test_post_fails_on_bad_input(bench, name, fault, reason, tmp_path):
    BENCHES[bench](tmp_path)
    fault(tmp_path)
    result = run(bench, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(name + ":")
    assert reason in result.stderr


def test_post_needs_its_folder(tmp_path):
    result = run("core_temp", tmp_path / "absent")
    assert result.returncode != 0
    assert result.stdout == ""


# headroom: a run with an operating point from ngspice's transient fallback is void

CASES = ROOT / "tests" / "cases"


def headroom_log(folder, case):
    (folder / "run.log").write_text((CASES / case).read_text())


def test_headroom_passes_a_converged_log(tmp_path):
    headroom_log(tmp_path, "headroom_converged.log")
    result = run("headroom", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_headroom_voids_the_transient_fallback(tmp_path):
    headroom_log(tmp_path, "headroom_fallback.log")
    result = run("headroom", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("run.log: line 399:")
    assert "transient fallback" in result.stderr


@pytest.mark.parametrize("fault, reason", [
    ("missing", "file is missing"),
    ("cut before the held figures", "no top_drop_pct"),
    ("empty", "no top_drop_pct"),
])
def test_headroom_fails_on_bad_log(fault, reason, tmp_path):
    text = (CASES / "headroom_converged.log").read_text()
    if fault == "cut before the held figures":
        (tmp_path / "run.log").write_text(text.split("top_drop_pct")[0])
    elif fault == "empty":
        (tmp_path / "run.log").write_text("")
    result = run("headroom", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("run.log:")
    assert reason in result.stderr
