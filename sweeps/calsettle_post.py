"""Settling of the output after shift_off_lv rises and after it falls"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import tacmeas  # noqa: E402

# half an LSB of the nominal 75 mV dither range
TOLERANCE_V = 0.5 * 75e-3 / 255
WINDOW_S = 1000e-9
FINAL_BEFORE_S = 5e-9


def main():
    folder = tacmeas.checked_folder("calsettle")
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    data = tacmeas.read_wrdata(os.path.join(folder, "calsettle.dat"), ["diff", "shift_off_lv"])
    time = data["time"]
    figures = {}
    for name, direction in (("removed", "rise"), ("restored", "fall")):
        edges = tacmeas.crossings(time, data["shift_off_lv"], 0.5 * vddd, direction)
        if len(edges) != 1:
            raise tacmeas.MeasurementError(f"{len(edges)} {direction} edges of shift_off_lv, expected one")
        end = edges[0] + WINDOW_S
        final = tacmeas.sample(time, data["diff"], end - FINAL_BEFORE_S)
        window = time <= end
        taken, _, settled = tacmeas.settle_time(time[window], data["diff"][window], final, edges[0], TOLERANCE_V)
        if not settled:
            raise tacmeas.MeasurementError(
                f"the output does not settle within {WINDOW_S * 1e9:.0f} ns after shift_off_lv {direction}s")
        figures[f"{name}_settle_ns"] = taken * 1e9
        figures[f"{name}_level_mv"] = final * 1e3
    tacmeas.print_figures(figures)


if __name__ == "__main__":
    tacmeas.run(main)
