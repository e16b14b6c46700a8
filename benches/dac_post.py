"""Dithering DAC figures from the DAC bench"""

import os

import numpy as np

import tacmeas

# the state machine changes the code in the 10-clock RESET, and the run holds each code this long
SETTLE_WINDOW_S = 60e-9

# codes that the sum of the units must reproduce from their own operating points
CHECKED_STEPS = {13: 128, 14: 170}
CHECK_LSB = 0.05


def main():
    folder = tacmeas.checked_folder("dac")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not np.isfinite(vdd) or not np.isfinite(vddd):
        raise tacmeas.MeasurementError("SIGNOFF_VDD or SIGNOFF_VDDD is not set")

    # read the operating points and check the code of each
    steps = tacmeas.read_dac_steps(os.path.join(folder, "dac_steps.dat"), vddd, ["common", "idac"])
    print(f"dac: {len(steps['diff'])} operating points hold their codes")

    # build every code from the units and check it against direct points
    values = tacmeas.dac_code_values(steps["diff"])
    span, lsb, step_error, worst_code = tacmeas.dac_transfer(values)
    check = max(abs(values[code] - steps["diff"][step]) / lsb for step, code in CHECKED_STEPS.items())
    if check > CHECK_LSB:
        raise tacmeas.MeasurementError(f"the sum of the units misses a direct point by {check:.3f} LSB")
    print("code  value_mv")
    for code, value in enumerate(values):
        print(f"{code:4d}  {value * 1e3:.5f}")

    # settle after the full jump and after the MSB step
    settle = tacmeas.read_wrdata(os.path.join(folder, "dac_settle.dat"), ["diff", "step"])
    time = settle["time"]
    worst_settle = 0.0
    for level, code in ((6.0, 255), (12.5, 128)):
        edges = tacmeas.crossings(time, settle["step"], level)
        if len(edges) != 1:
            raise tacmeas.MeasurementError(f"{len(edges)} edges into code {code}, expected one")
        end = min(edges[0] + SETTLE_WINDOW_S, time[-1])
        window = time <= end
        taken, _, settled = tacmeas.settle_time(time[window], settle["diff"][window], values[code], edges[0],
                                                0.5 * lsb)
        if not settled:
            taken = end - edges[0]
        print(f"dac: code {code} settles in {taken * 1e9:.2f} ns")
        worst_settle = max(worst_settle, taken)

    tacmeas.print_figures({
        "range_mv": span * 1e3,
        "lsb_uv": lsb * 1e6,
        "step_error_lsb": step_error,
        "worst_step_code": worst_code,
        "unit_sum_error_lsb": check,
        "settle_ns": worst_settle * 1e9,
        "power_mw": float(np.mean(steps["idac"][:15])) * vdd * 1e3,
        "cal_code0_mv": steps["diff"][15] * 1e3,
        "cal_code255_mv": steps["diff"][16] * 1e3,
        "cal_span_mv": max(abs(steps["diff"][15]), abs(steps["diff"][16])) * 1e3,
    })


if __name__ == "__main__":
    tacmeas.run(main)
