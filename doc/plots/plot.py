"""Draws the datasheet's curves (doc/ds_*.png) from the runs of the Tcl scripts beside this file,
which write their data under build/datasheet/:

    python3 doc/plots/plot.py        (after `make datasheet`'s simulations; needs matplotlib)
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DATA = "build/datasheet"
DPI = 90
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOUR = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def load(run, name):
    """The columns of one wrdata file: ngspice writes x and y of every vector in pairs."""
    path = os.path.join(DATA, run, name)
    if not os.path.exists(path):
        sys.exit(f"{path} is missing: run its script in doc/plots/ first (`make datasheet`)")
    rows = [[float(v) for v in line.split()] for line in open(path) if line.strip()]
    if not rows:
        sys.exit(f"{path} is empty")
    return list(zip(*rows))


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join("doc", name), dpi=DPI)
    plt.close(fig)
    print(f"wrote doc/{name}")


def psrr():
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        for il, style in (("0", "--"), ("0.002", "-")):
            cols = load(f"psrr_{corner}_{il}", "psrr.dat")
            ax.semilogx(cols[0], cols[1], style, color=COLOUR[corner],
                        label=f"{corner}, {float(il) * 1e3:g} mA")
    ax.axhline(-45, color="grey", lw=0.8, ls=":")
    ax.axhline(-20, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("vreg / vin (dB)")
    ax.set_title("Rail's supply rejection (limits -45 dB at DC, -20 dB at 1 MHz)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=3)
    save(fig, "ds_psrr.png")


def wake():
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for corner in ("tt", "ss_cold"):
        t, v, _, i = load(f"wake_{corner}", "wake.dat")
        us = [(x - 2e-6) * 1e6 for x in t]
        a1.plot(us, v, color=COLOUR[corner], label=corner)
        a2.plot(us, [abs(x) * 1e6 for x in i], color=COLOUR[corner], label=corner)
    a1.set_ylabel("vreg (V)")
    a2.set_ylabel("iref (uA)")
    a2.set_xlabel("time from pd's release (us)")
    a1.set_title("Wake after a long power-down, 2 mA, code 128", fontsize=9)
    for ax in (a1, a2):
        ax.axvline(10, color="grey", lw=0.8, ls=":")
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    save(fig, "ds_wake.png")


def rail():
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for temp, colour in (("-40", "tab:blue"), ("27", "tab:green"), ("125", "tab:red")):
        il, v = load("dc_tt", f"load_{temp}.dat")
        a1.plot([x * 1e3 for x in il], v, color=colour, label=f"{temp} C")
    a1.set_xlabel("load (mA)")
    a1.set_ylabel("vreg (V)")
    a1.legend(fontsize=7)
    for il, style in (("0", "--"), ("0.002", "-")):
        cols = load("dc_tt", f"temp_{il}.dat")
        a2.plot(cols[0], cols[1], style, color="k", label=f"{float(il) * 1e3:g} mA")
    a2.set_xlabel("temperature (C)")
    a2.legend(fontsize=7)
    for ax in (a1, a2):
        ax.grid(True, lw=0.3)
    fig.suptitle("Rail at tt, 1.8 V, code 128 (limits 1.2825 to 1.4175 V)", fontsize=9)
    save(fig, "ds_rail.png")


def iref():
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for temp, colour in (("-40", "tab:blue"), ("27", "tab:green"), ("125", "tab:red")):
        code, i = load("code_tt", f"code_{temp}.dat")
        a1.plot(code, [abs(x) * 1e6 for x in i], color=colour, label=f"{temp} C")
        # the code's steps: every one must add current (monotonic); DNL against the mean step
        steps = [abs(b) - abs(a) for a, b in zip(i, i[1:])]
        lsb = (abs(i[-1]) - abs(i[0])) / (len(i) - 1)
        print(f"iref {temp} C: steps {min(steps) * 1e9:.2f} to {max(steps) * 1e9:.2f} nA, mean "
              f"{lsb * 1e9:.2f} nA, DNL {min(steps) / lsb - 1:+.2f} to {max(steps) / lsb - 1:+.2f} LSB")
    a1.set_xlabel("trim code")
    a1.set_ylabel("iref (uA)")
    a1.set_xlim(0, 255)
    a1.legend(fontsize=7)
    cols = load("dc_tt", "temp_0.dat")
    a2.plot(cols[0], [abs(x) * 1e6 for x in cols[3]], color="k", label="code 128, 0 mA")
    a2.set_xlabel("temperature (C)")
    a2.legend(fontsize=7)
    for ax in (a1, a2):
        ax.grid(True, lw=0.3)
    fig.suptitle("iref at tt, 1.8 V, into a diode-connected nfet_01v8", fontsize=9)
    save(fig, "ds_iref.png")


def load_step():
    t, v, _, i, _, ld = load("load_step_tt", "step.dat")
    us = [x * 1e6 for x in t]
    fig, axes = plt.subplots(3, 2, figsize=(7.2, 4.8), sharex="col", sharey="row",
                             gridspec_kw={"height_ratios": [1, 2, 1.4]})
    for col, (lo, hi, edge) in enumerate(((19, 27, "rise"), (49, 57, "fall"))):
        a0, a1, a2 = axes[:, col]
        a0.plot(us, ld, color="k")
        a1.plot(us, v, color="tab:blue")
        a2.plot(us, [abs(x) * 1e6 for x in i], color="tab:red")
        a2.set_xlabel(f"time (us), the {edge}")
        a2.set_xlim(lo, hi)
        for ax in (a0, a1, a2):
            ax.grid(True, lw=0.3)
    axes[0, 0].set_ylabel("load (mA)")
    axes[1, 0].set_ylabel("vreg (V)")
    axes[2, 0].set_ylabel("iref (uA)")
    fig.suptitle("0-2-0 mA load steps, 1 us edges, tt, 1.62 V, 125 C", fontsize=9)
    save(fig, "ds_load_step.png")


def noise():
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for il, style in (("0", "--"), ("0.002", "-")):
        f, v = load(f"noise_tt_{il}", "vreg.dat")
        a1.loglog(f, [x * 1e9 for x in v], style, color="tab:blue", label=f"{float(il) * 1e3:g} mA")
        f, i = load(f"noise_tt_{il}", "iref.dat")
        a2.loglog(f, [x * 1e12 for x in i], style, color="tab:red", label=f"{float(il) * 1e3:g} mA")
    a1.set_ylabel("vreg noise (nV/rtHz)")
    a2.set_ylabel("iref noise (pA/rtHz)")
    for ax in (a1, a2):
        ax.set_xlabel("frequency (Hz)")
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7)
    fig.suptitle("Output noise at tt, 1.8 V, 27 C, code 128 (.noise estimate)", fontsize=9)
    save(fig, "ds_noise.png")


if __name__ == "__main__":
    which = sys.argv[1:] or ["psrr", "wake", "rail", "iref", "load_step", "noise"]
    for name in which:
        globals()[name]()
