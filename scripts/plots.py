"""Datasheet plots from the typical-corner bench runs

Run `make plots` after `make test`, or after `make tb inl reset wake noise model`. It reads the runs under
build/signoff and writes doc/plots/*.png.
"""

import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import inl_post  # noqa: E402
import reset_post  # noqa: E402
import tacmeas  # noqa: E402
import tb_post  # noqa: E402

CORNER = "tt_3v3_27"
OUT = os.path.join("doc", "plots")


def run_folder(bench):
    """The typical-corner run of a bench, from a whole sign-off run if there is one."""
    whole = os.path.join("build", "signoff", "tac", "spec", bench, CORNER)
    if os.path.isdir(whole):
        return whole
    return os.path.join("build", "signoff", f"tac.sim.{bench}", "spec", bench, CORNER)


def save(figure, name):
    path = os.path.join(OUT, name)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def whole_circuit():
    data = tacmeas.read_wrdata(os.path.join(run_folder("tb"), "tb.dat"), tb_post.NAMES)
    time = data["time"] * 1e9
    window = time > 900
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True)
    top.plot(time[window], (data["outp"] - data["outn"])[window], label="outp - outn")
    top.plot(time[window], (data["intp"] - data["vref"])[window], label="intp - vref")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    bottom.plot(time[window], data["strobe"][window], label="strobe")
    bottom.plot(time[window], data["overrange"][window] + 1.4, label="overrange (offset 1.4 V)")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper left", fontsize=8)
    top.set_title("Whole circuit, tb at tt_3v3_27: 5, 15 ns, over-range, 10 ns")
    save(figure, "tb_tt.png")


def linearity():
    data = tacmeas.read_wrdata(os.path.join(run_folder("inl"), "inl.dat"), inl_post.NAMES)
    intervals, held, _ = inl_post.held_values(data)
    slope, intercept, residual = tacmeas.fit_line(intervals, held)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(intervals, held, "o")
    top.plot(intervals, slope * intervals + intercept, color="grey", linewidth=0.8)
    top.set_ylabel("outp - outn (V)")
    top.set_title("Transfer and linearity, inl at tt_3v3_27")
    bottom.plot(intervals, residual / inl_post.FULL_SCALE_V * 100, "o-")
    bottom.axhline(0.1, color="grey", linestyle="--")
    bottom.axhline(-0.1, color="grey", linestyle="--")
    bottom.set_xlabel("interval (ns)")
    bottom.set_ylabel("deviation from best line (% FS)")
    save(figure, "inl_tt.png")


def wake():
    data = tacmeas.read_wrdata(os.path.join(run_folder("wake"), "wake.dat"),
                               ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn"])
    time = data["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time, data["outp"] - data["outn"], label="outp - outn")
    axis.plot(time, data["outp"], linewidth=0.8, label="outp")
    axis.plot(time, data["outn"], linewidth=0.8, label="outn")
    axis.set_xlabel("time (us), en at 0.05 us")
    axis.set_ylabel("V")
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title("Wake-up, conversions at 1 and 4 us, wake at tt_3v3_27")
    save(figure, "wake_tt.png")


def hold_noise():
    data = tacmeas.read_wrdata(os.path.join(run_folder("noise"), "noise_hold.dat"), ["density"])
    frequency, density = data["time"], data["density"]
    variance = np.concatenate([[0.0], np.cumsum(np.diff(frequency) * 0.5 * (density[1:] ** 2 + density[:-1] ** 2))])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.loglog(frequency, density * 1e9, label="density")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/sqrt(Hz)")
    other = axis.twinx()
    other.semilogx(frequency, np.sqrt(variance) * 1e6, color="tab:orange", label="integrated")
    other.set_ylabel("integrated from 1 kHz (uV rms)")
    axis.set_title("Hold noise at outp - outn, noise at tt_3v3_27")
    save(figure, "noise_tt.png")


def reset():
    data = tacmeas.read_wrdata(os.path.join(run_folder("reset"), "reset.dat"), reset_post.NAMES)
    time = data["time"]
    out = data["outp"] - data["outn"]
    baseline = tacmeas.sample(time, out, reset_post.BASELINE_AT)
    edges = tacmeas.crossings(time, data["clr"], 0.5 * max(data["clr"]))
    early = [t for t in edges if t > reset_post.BASELINE_AT][0]
    held = [t for t in edges if t > reset_post.HELD_FROM][0]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for clear, end, label in ((early, reset_post.HELD_FROM, "clr 40 ns after the stop edge"),
                              (held, time[-1], "clr after a 300 ns hold")):
        window = (time > clear - 5e-9) & (time <= end)
        axis.plot((time[window] - clear) * 1e9, (out[window] - baseline) * 1e3, label=label)
    axis.axhline(1, color="grey", linestyle="--")
    axis.axhline(-1, color="grey", linestyle="--")
    axis.axvline(40, color="grey", linestyle=":")
    axis.set_ylim(-20, 20)
    axis.set_xlabel("time after clr (ns)")
    axis.set_ylabel("outp - outn from baseline (mV)")
    axis.set_title("Reset from full scale, reset at tt_3v3_27")
    axis.legend(fontsize=7)
    save(figure, "reset_tt.png")


def dithered_dnl():
    path = os.path.join(run_folder("model"), "dnl.txt")
    if not os.path.exists(path):
        raise tacmeas.MeasurementError(f"{path}: no such file")
    table = np.loadtxt(path, ndmin=2)
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(table[:, 0], table[:, 1], linewidth=0.6, label="without dither")
    axis.plot(table[:, 0], table[:, 2], linewidth=0.8, label="with dither, table subtracted")
    axis.set_xlabel("code, from the lowest whole code")
    axis.set_ylabel("DNL (LSB)")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title("Code-density DNL, 10-bit ADC of 0.25 LSB rms DNL, model at tt_3v3_27")
    save(figure, "dnl_tt.png")


def main():
    os.makedirs(OUT, exist_ok=True)
    dithered_dnl()
    whole_circuit()
    linearity()
    reset()
    wake()
    hold_noise()


if __name__ == "__main__":
    tacmeas.run(main)
