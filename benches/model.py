"""Real-number model against the transistors"""

import math
import os
import re
import subprocess

import numpy as np

import tacmeas

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "benches", "model")
LOGIC = os.path.join(ROOT, "logic")

START_AT_S = 5e-9
STAGE_STOP_AT_S = 23e-9
RAMP_FIT_NS = (4.0, 17.0)
TRANSFER_FIT_NS = (2.0, 18.0)
GATE_S = 19e-9
WAKE_ENABLE_S = 10e-9
DRIVE_WINDOW_S = (-0.3e-9, 2.5e-9)
WAKE_FIT_LEVELS = (1e-2, 1e-3)
CHAIN_INTERVALS_NS = [2.0, 10.0, 18.0]
SAMPLE_AFTER_STOP_S = 25e-9
TRANSFER_POINTS = 200
ADC_BITS = 10
ADC_SPAN_MV = 1200.0
ADC_DNL_RMS_LSB = 0.25
ADC_SEED = 2026
MID_CODE = 128
CALIBRATION_STEPS = [15, 16]
FULL_SCALE_NS = 20.0
CHAIN_NAMES = ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn", "clr", "started", "stopped", "ovr_lv"]

SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                         r"failed!|^\s*meas\w*\s.*failed", re.I)


def environment():
    needed = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise tacmeas.MeasurementError(f"{name} is not set: run this bench through signoff")
        needed[name] = os.environ[name]
    return needed


def start(name, paths):
    """Write one block deck into the run folder and start ngspice on it."""
    folder = paths["SIGNOFF_DIR"]
    with open(os.path.join(DECKS, f"{name}.sp")) as source:
        deck = source.read()
    for key, value in (("$SIGNOFF_HEADER", paths["SIGNOFF_HEADER"]), ("$SIGNOFF_NETLIST", paths["SIGNOFF_NETLIST"]),
                       ("$ROOT", ROOT)):
        deck = deck.replace(key, value)
    with open(os.path.join(folder, f"model_{name}.sp"), "w") as target:
        target.write(deck)

    print(f"model: simulating the {name} run", flush=True)
    log_path = os.path.join(folder, f"model_{name}.log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"model_{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
    return name, process, log_path


def finish(run):
    """Wait for a started run, and return its log once it has ended without an error."""
    name, process, log_path = run
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"model: the {name} run took {usage.ru_utime:.1f} CPU-s", flush=True)
    with open(log_path) as log:
        text = log.read()
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if process.returncode != 0 or errors:
        reason = errors[0] if errors else f"ngspice exited with {process.returncode}"
        raise tacmeas.MeasurementError(f"the {name} run failed: {reason} (see {log_path})")
    tacmeas.check_operating_points(text, f"the {name} run")
    return text


def simulate(name, paths):
    """Run one block deck in the run folder, and return its log."""
    return finish(start(name, paths))


def logged(text, names, run):
    """Figures that a run printed, each one required."""
    return tacmeas.printed_figures(text, names, f"the {run} run")


def write_params(folder, name, values):
    with open(os.path.join(folder, name), "w") as target:
        target.write("* written by benches/model.py from this run's block results\n")
        for key, value in values.items():
            target.write(f".param {key}={value:.9g}\n")


def mirror_run(paths):
    """Currents and references of the enabled mirror, and the timing noise of the currents."""
    folder = paths["SIGNOFF_DIR"]
    names = ["i_p_a", "i_n_a", "i_pr_a", "i_nr_a", "ib_int_a", "ib_cmp_a", "ib_buf_a", "vref_v", "vth_v"]
    found = logged(simulate("mirror", paths), names, "mirror")
    write_params(folder, "mirror.param", found)

    # conversion current noise through the gated integrator
    noise = tacmeas.read_wrdata(os.path.join(folder, "mirror_noise.dat"), ["density"])
    current = found["i_p_a"] + found["i_n_a"]
    charge = math.sqrt(tacmeas.gated_integrator_variance(noise["time"], noise["density"] ** 2, GATE_S))

    return found, charge / current


def wake_run(paths, current):
    """Gain error of the mirror currents after enable, as the exponential envelope through its last 1%
    and 0.1%."""
    folder = paths["SIGNOFF_DIR"]
    simulate("wake", paths)
    wake = tacmeas.read_wrdata(os.path.join(folder, "wake.dat"), ["i_p", "i_n"])
    error = (wake["i_p"] + wake["i_n"]) / current - 1.0
    amplitude, tau = tacmeas.settling_envelope(wake["time"] - WAKE_ENABLE_S, error, *WAKE_FIT_LEVELS)
    return amplitude * 100.0, tau * 1e9


def stage_run(paths):
    """Ramps of both integrator outputs under the mirror's currents, and the held output."""
    folder = paths["SIGNOFF_DIR"]
    simulate("stage", paths)
    data = tacmeas.read_wrdata(os.path.join(folder, "stage.dat"), ["intp", "intn", "outp", "outn"])
    elapsed = (data["time"] - START_AT_S) * 1e9
    window = (elapsed >= RAMP_FIT_NS[0]) & (elapsed <= RAMP_FIT_NS[1])
    slope_p, intp0, _ = tacmeas.fit_line(elapsed[window], data["intp"][window])
    slope_n, intn0, _ = tacmeas.fit_line(elapsed[window], data["intn"][window])
    ramps = {"intp0_v": intp0, "intn0_v": intn0, "slope_p_v_per_ns": slope_p, "slope_n_v_per_ns": slope_n}
    write_params(folder, "stage.param", ramps)
    held_mv = 1e3 * tacmeas.sample(data["time"], data["outp"] - data["outn"], STAGE_STOP_AT_S + SAMPLE_AFTER_STOP_S)
    return ramps, held_mv


def buffer_run(paths):
    """Differential output along the ramps: the gain in mV/ns, and the time constant of the
    small-signal response in ns."""
    folder = paths["SIGNOFF_DIR"]
    found = logged(simulate("buffer", paths), ["bandwidth_hz"], "buffer")
    data = tacmeas.read_wrdata(os.path.join(folder, "buffer.dat"), ["outp", "outn"])
    elapsed = data["time"]
    window = (elapsed >= TRANSFER_FIT_NS[0] - 1e-9) & (elapsed <= TRANSFER_FIT_NS[1] + 1e-9)
    gain, _, _ = tacmeas.fit_line(elapsed[window], 1e3 * (data["outp"] - data["outn"])[window])
    return gain, 1e9 / (2 * math.pi * found["bandwidth_hz"])


def comparator_run(paths, ramps):
    """Static threshold above the ramp's origin, and the delay of the trip on the ramp."""
    found = logged(simulate("comparator", paths), ["trip_v", "trip_at_s"], "comparator")
    ramp_mv_per_ns = 1e3 * ramps["slope_p_v_per_ns"]
    threshold_mv = 1e3 * (found["trip_v"] - ramps["intp0_v"])
    delay_ns = (found["trip_at_s"] - START_AT_S) * 1e9 - threshold_mv / ramp_mv_per_ns
    return ramp_mv_per_ns, threshold_mv, delay_ns


def capture_run(paths):
    """Flag delay, forced-stop delay and the shortest interval that converts, and the switch drives
    of a capture replayed into the stage run."""
    folder = paths["SIGNOFF_DIR"]
    names = ["start_edge_s", "stop_edge_s", "st_s", "sp_s", "started_s", "fovr_s", "fsp_s"]
    found = logged(simulate("capture", paths), names, "capture")
    drives = tacmeas.read_wrdata(os.path.join(folder, "capture.dat"), ["st", "stb", "sp", "spb"])
    with open(os.path.join(folder, "drives.inc"), "w") as target:
        target.write("* written by benches/model.py from this run's capture run\n")
        for name, edge, place in (("st", "start_edge_s", START_AT_S), ("stb", "start_edge_s", START_AT_S),
                                  ("sp", "stop_edge_s", STAGE_STOP_AT_S), ("spb", "stop_edge_s", STAGE_STOP_AT_S)):
            target.write(tacmeas.replayed_source(f"v{name}", name, drives["time"], drives[name],
                                                 found[edge], place, DRIVE_WINDOW_S) + "\n")

    window = logged(simulate("window", paths), ["window_short_s", "window_long_s"], "window")
    if not 0 < window["window_long_s"] < 2e-9:
        raise tacmeas.MeasurementError(f"no converting interval found under 2 ns ({window['window_long_s']:g} s)")
    return {
        "flag_delay_ns": (found["started_s"] - found["start_edge_s"]) * 1e9,
        "forced_stop_delay_ns": (found["fsp_s"] - found["fovr_s"]) * 1e9,
        "shortest_interval_ns": window["window_long_s"] * 1e9,
        "start_path_ns": (found["st_s"] - found["start_edge_s"]) * 1e9,
        "stop_path_ns": (found["sp_s"] - found["stop_edge_s"]) * 1e9,
    }


def hold_run(paths):
    folder = paths["SIGNOFF_DIR"]
    simulate("hold", paths)
    noise = tacmeas.read_wrdata(os.path.join(folder, "hold_noise.dat"), ["density"])
    return math.sqrt(tacmeas.band_variance(noise["time"], noise["density"] ** 2))


def start_chain(paths):
    """Start the whole transistor chain at three intervals."""
    folder = paths["SIGNOFF_DIR"]
    with open(os.path.join(ROOT, "cells", "tac_top.sp")) as source:
        top = re.search(r"(?ms)^\.subckt tac_top\b.*?^\.ends tac_top\b", source.read())
    if not top:
        raise tacmeas.MeasurementError("cells/tac_top.sp holds no tac_top")
    with open(os.path.join(folder, "tac_top.sp"), "w") as target:
        target.write(top.group(0) + "\n")
    return start("chain", paths)


def chain_results(paths, run):
    """Held results of the whole chain's three intervals."""
    finish(run)
    data = tacmeas.read_wrdata(os.path.join(paths["SIGNOFF_DIR"], "chain.dat"), CHAIN_NAMES)
    start, stop = tacmeas.edges(data, len(CHAIN_INTERVALS_NS))
    tacmeas.check_idle(data, start[0], float(max(data["clr"])))
    out = data["outp"] - data["outn"]
    intervals = (np.array(stop) - np.array(start)) * 1e9
    held = [1e3 * tacmeas.sample(data["time"], out, edge + SAMPLE_AFTER_STOP_S) for edge in stop]
    return intervals, held


def icarus(paths, name, parameters):
    """Compile the model bench with these parameters, run it in Icarus, and return what it printed."""
    folder = os.path.join(paths["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    write_model_parameters(folder, parameters)
    command = ["iverilog", "-g2012", "-I", folder, "-o", os.path.join(folder, f"{name}.vvp")]
    command += [f"-Ptb_model.{key}={parameters[key]:.9g}" for key in ("vdda_v", "vddd_v")]
    command += [f"-Ptb_model.transfer_points={TRANSFER_POINTS}"]
    command += [os.path.join(LOGIC, file) for file in ("tb_model.sv", "tac_model.sv", "tac_fsm.sv")]
    print(f"model: running the real-number model in Icarus ({name})", flush=True)
    for step in (command, ["vvp", "-n", f"{name}.vvp"]):
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, f"{name}.log"), "a") as log:
            log.write(done.stdout + done.stderr)
        if done.returncode != 0:
            raise tacmeas.MeasurementError(f"{step[0]} failed: {(done.stderr or done.stdout).strip()[:300]}")
    found = logged(done.stdout, ["bench_failures"], name)
    if found["bench_failures"] != 0:
        raise tacmeas.MeasurementError(f"the model bench counted {found['bench_failures']:.0f} failures")
    return done.stdout, folder


def model_figures(paths, parameters):
    """Figures of single conversions, the transfer on a grid of intervals, dithered conversions and the
    calibration, from the model without its timing noise, as the transient of the chain has none.
    Timing noise leaves the code density of uniform intervals unchanged, so it is left out here too."""
    text, folder = icarus(paths, "tb_model", parameters | {"jitter_ps": 0.0})
    names = ["wake_held_mv", "settled_held_mv", "trip_ns", "dead_time_ns", "transfer_points",
             "dither_subtracted_error_mv", "calibration_codes"]
    found = logged(text, names, "model")
    held = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "held":
            held[float(words[1])] = float(words[2])
    if sorted(held) != CHAIN_INTERVALS_NS:
        raise tacmeas.MeasurementError(f"the model bench held {sorted(held)}, expected {CHAIN_INTERVALS_NS}")
    transfer = read_table(os.path.join(folder, "transfer.txt"), int(found["transfer_points"]))
    if transfer.shape[0] < TRANSFER_POINTS * 0.9:
        raise tacmeas.MeasurementError(f"only {transfer.shape[0]} of {TRANSFER_POINTS} grid intervals converted")
    calibration = read_table(os.path.join(folder, "calibration.txt"), tacmeas.DAC_CODES)
    if not np.array_equal(calibration[:, 0], np.arange(tacmeas.DAC_CODES)):
        raise tacmeas.MeasurementError("the calibration did not strobe the codes 0 to 255 in order")
    return found, held, transfer, calibration[:, 1]


def read_table(path, rows):
    """Two-column table of the model bench, with the row count that it printed."""
    if not os.path.exists(path):
        raise tacmeas.MeasurementError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise tacmeas.MeasurementError(f"{path}: unreadable ({error})") from error
    if table.shape != (rows, 2) or not np.all(np.isfinite(table)):
        raise tacmeas.MeasurementError(f"{path}: {table.shape[0]} rows of {table.shape[1]}, expected {rows} of 2")
    return table


def dnl_figures(transfer, dither_mv, calibration_mv):
    """Code-density DNL of the model's transfer with an ideal ADC, with an ADC of seeded DNL, and with
    that ADC, dither and the calibration's lookup table subtracted; and the interval range whose
    dithered results stay inside the ADC's span."""
    interval, held = transfer[:, 0], transfer[:, 1]
    ideal = tacmeas.adc_edges(ADC_BITS, ADC_SPAN_MV, 0.0, ADC_SEED)
    edges = tacmeas.adc_edges(ADC_BITS, ADC_SPAN_MV, ADC_DNL_RMS_LSB, ADC_SEED)
    shifts = dither_mv - dither_mv[MID_CODE]
    table = tacmeas.adc_codes(calibration_mv, edges)
    ideal_dnl, *_ = tacmeas.plain_dnl(interval, held, ideal)
    plain, codes, plain_codes = tacmeas.plain_dnl(interval, held, edges)
    dithered, dithered_codes, dithered_per_code = tacmeas.dithered_dnl(interval, held, edges, shifts, table)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "dnl.txt"), "w") as target:
        target.write("# DNL in LSB of each whole code, without dither and with dither and table, written by benches/model.py\n")
        for number in range(max(codes, dithered_codes)):
            values = [per_code[number] if number < per_code.size else float("nan")
                      for per_code in (plain_codes, dithered_per_code)]
            target.write(f"{number} {values[0]:.6f} {values[1]:.6f}\n")
    inside = (held + shifts.min() >= -ADC_SPAN_MV / 2) & (held + shifts.max() <= ADC_SPAN_MV / 2)
    if not np.any(inside):
        raise tacmeas.MeasurementError("no interval keeps its dithered results inside the ADC's span")
    return {
        "dnl_rms_pct_lsb": ideal_dnl,
        "dnl_adc_pct_lsb": plain,
        "dnl_dither_pct_lsb": dithered,
        "dnl_dither_gain": plain / dithered,
        "dnl_codes": codes,
        "dnl_dither_codes": dithered_codes,
        "dither_low_ns": float(interval[inside].min()),
        "dither_high_ns": float(interval[inside].max()),
    }


def write_model_parameters(folder, parameters):
    """The model's parameters at this corner, as an override list for an instance of tac_model."""
    names = [name for name in parameters if name not in ("vdda_v", "vddd_v")]
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    with open(os.path.join(folder, "tac_model_parameters.svh"), "w") as target:
        target.write(f"// tac_model parameters at {corner}, written by benches/model.py from its block runs\n")
        target.write(",\n".join(f'.{name}("{parameters[name]}")' if isinstance(parameters[name], str)
                                 else f".{name}({parameters[name]:.9g})" for name in names) + "\n")


def dac_run(paths):
    """Each code's dither at the buffer outputs against mid-scale, built from operating points that add
    one DAC unit at a time, and the calibration output less the dither. The codes go to a table for
    the model."""
    folder = paths["SIGNOFF_DIR"]
    simulate("dac", paths)
    steps = tacmeas.read_dac_steps(os.path.join(folder, "dac_steps.dat"), float(os.environ["SIGNOFF_VDDD"]))
    values = tacmeas.dac_code_values(steps["diff"])
    values_mv = 1e3 * (values - values[MID_CODE])
    if np.any(np.diff(values_mv) <= 0):
        raise tacmeas.MeasurementError("the DAC's output does not rise with its code")
    table = os.path.join(folder, "dac_table.txt")
    with open(table, "w") as target:
        target.write("# each code's dither in mV against mid-scale, written by benches/model.py from the dac run\n")
        for code, value in enumerate(values_mv):
            target.write(f"{code} {value:.6f}\n")
    calibration_mv = 1e3 * steps["diff"][CALIBRATION_STEPS]
    centre_mv = float(np.mean(calibration_mv - values_mv[[0, tacmeas.DAC_CODES - 1]]))
    return {"values_mv": values_mv, "cal_centre_mv": centre_mv, "table": table}


def main():
    paths = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not (math.isfinite(vdd) and math.isfinite(vddd)):
        raise tacmeas.MeasurementError("SIGNOFF_VDD or SIGNOFF_VDDD is not set")

    # The whole chain needs no block result, so it runs beside the block runs, and a failed block run
    # stops it.
    chain = start_chain(paths)
    try:
        bias, current_jitter_s = mirror_run(paths)
        wake_error_pct, wake_tau_ns = wake_run(paths, bias["i_p_a"] + bias["i_n_a"])
        capture = capture_run(paths)
        ramps, stage_held_mv = stage_run(paths)
        gain, reset_tau_ns = buffer_run(paths)
        ramp, threshold, trip_delay = comparator_run(paths, ramps)
        hold_v = hold_run(paths)
        dither = dac_run(paths)
    except BaseException:
        chain[1].kill()
        chain[1].wait()
        raise
    pedestal = stage_held_mv - gain * (STAGE_STOP_AT_S - START_AT_S) * 1e9
    hold_jitter_s = hold_v / (gain * 1e6)
    jitter_ps = math.hypot(hold_jitter_s, current_jitter_s) * 1e12

    # whole chain and its bow
    intervals, chain_held = chain_results(paths, chain)
    chain_gain, chain_pedestal, _ = tacmeas.fit_line(intervals, chain_held)
    bow = tacmeas.parabolic_bow(intervals, chain_held, FULL_SCALE_NS)

    # model
    parameters = {
        "gain_mv_per_ns": gain, "pedestal_mv": pedestal, "inl_bow_mv": bow, "jitter_ps": jitter_ps,
        "ramp_mv_per_ns": ramp, "trip_threshold_mv": threshold, "trip_delay_ns": trip_delay,
        "forced_stop_delay_ns": capture["forced_stop_delay_ns"],
        "shortest_interval_ns": capture["shortest_interval_ns"], "flag_delay_ns": capture["flag_delay_ns"],
        "reset_tau_ns": reset_tau_ns, "wake_error_pct": wake_error_pct, "wake_tau_ns": wake_tau_ns,
        "dac_table": dither["table"], "cal_centre_mv": dither["cal_centre_mv"],
        "vdda_v": vdd, "vddd_v": vddd,
    }
    write_model_parameters(paths["SIGNOFF_DIR"], parameters)
    found, model_held, transfer, calibration_mv = model_figures(paths, parameters)
    dnl = dnl_figures(transfer, dither["values_mv"], calibration_mv)
    model_gain, model_pedestal, _ = tacmeas.fit_line(CHAIN_INTERVALS_NS, [model_held[t] for t in CHAIN_INTERVALS_NS])
    wake_model = ((found["wake_held_mv"] - model_pedestal) / (found["settled_held_mv"] - model_pedestal) - 1) * 100

    tacmeas.print_figures({
        "gain_error_pct": abs(model_gain - chain_gain) / chain_gain * 100.0,
        "model_gain_mv_ns": model_gain,
        "chain_gain_mv_ns": chain_gain,
        "pedestal_mv": model_pedestal,
        "chain_pedestal_mv": chain_pedestal,
        "inl_bow_mv": bow,
        "trip_ns": found["trip_ns"],
        "dead_time_ns": found["dead_time_ns"],
        "wake_error_pct": wake_model,
        "wake_tau_ns": wake_tau_ns,
        "shortest_interval_ns": capture["shortest_interval_ns"],
        "start_path_ns": capture["start_path_ns"],
        "stop_path_ns": capture["stop_path_ns"],
        "jitter_ps": jitter_ps,
        "hold_noise_uv": hold_v * 1e6,
        "dither_subtracted_error_mv": found["dither_subtracted_error_mv"],
        "dac_range_mv": float(dither["values_mv"][-1] - dither["values_mv"][0]),
        "cal_centre_mv": dither["cal_centre_mv"],
    } | dnl)


if __name__ == "__main__":
    tacmeas.run(main)
