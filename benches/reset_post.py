"""Reset settling and overshoot from full scale, cleared 40 ns after the stop edge and after a 300 ns hold"""

import os

import tacmeas

TOLERANCE_V = 1e-3
BASELINE_AT = 15e-9
# the held conversion starts at 180 ns, after the first clr has fallen
HELD_FROM = 170e-9
NAMES = ["outp", "outn", "clr", "started", "stopped", "ovr_lv"]
HELD_NAMES = {"settle_ns": "settle_hold_ns", "overshoot_mv": "overshoot_hold_mv", "settled": "settled_hold",
              "held_v": "held_hold_v"}


def main():
    folder = tacmeas.checked_folder("reset")
    data = tacmeas.read_wrdata(os.path.join(folder, "reset.dat"), NAMES)
    time = data["time"]
    out = data["outp"] - data["outn"]
    clr = data["clr"]
    vddd = float(max(clr))
    tacmeas.check_idle(data, BASELINE_AT, vddd)
    baseline = tacmeas.sample(time, out, BASELINE_AT)

    print("reset: cleared 40 ns after the stop edge")
    first = time < HELD_FROM
    tacmeas.print_figures(tacmeas.reset_figures(time[first], out[first], clr[first], BASELINE_AT, vddd,
                                                TOLERANCE_V, baseline=baseline))

    print("reset: cleared after a 300 ns hold")
    held = tacmeas.reset_figures(time, out, clr, HELD_FROM, vddd, TOLERANCE_V, baseline=baseline)
    tacmeas.print_figures({HELD_NAMES[name]: value for name, value in held.items() if name in HELD_NAMES})


if __name__ == "__main__":
    tacmeas.run(main)
