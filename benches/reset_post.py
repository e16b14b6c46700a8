"""Reset settling and overshoot from full scale"""

import os

import tacmeas

TOLERANCE_V = 1e-3
BASELINE_AT = 15e-9
NAMES = ["outp", "outn", "clr", "started", "stopped", "ovr_lv"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = tacmeas.read_wrdata(os.path.join(folder, "reset.dat"), NAMES)
    time = data["time"]
    out = data["outp"] - data["outn"]
    vddd = float(max(data["clr"]))
    tacmeas.check_idle(data, BASELINE_AT, vddd)
    baseline = tacmeas.sample(time, out, BASELINE_AT)
    clear = [t for t in tacmeas.crossings(time, data["clr"], 0.5 * vddd) if t > BASELINE_AT]
    if len(clear) != 1:
        raise tacmeas.MeasurementError(f"{len(clear)} clr edges after the baseline, expected one")
    held = tacmeas.sample(time, out, clear[0])
    settle, overshoot, settled = tacmeas.settle_time(time, out, baseline, clear[0], TOLERANCE_V)
    tacmeas.print_figures({"settle_ns": settle * 1e9, "overshoot_mv": overshoot * 1e3,
                           "settled": int(settled), "held_v": held, "baseline_v": baseline})


if __name__ == "__main__":
    tacmeas.run(main)
