"""python3 -m enndz_meas.plots RUN [OUT]: the datasheet's curves from the raw files of a signoff sim run.

RUN is the --out folder of `signoff sim signoff/enndz.toml deadzone mismatch --samples 0`; the PNGs are
written to OUT (default doc).
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import figures, schedule, stimuli
from .charge import MeasureError
from .raw import RawError, read_raw, vector

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def deadzone_charges(path):
    plot = read_raw(path)
    time = vector(plot, "time")
    return figures.phase_charges(time, vector(plot, "v(ref_ip)"), vector(plot, "i(vcp_meter)"),
                                 schedule.DEADZONE_PHASES)


def mismatch_error(path, levels):
    plot = read_raw(path)
    up, dn = figures.mismatch_curves(vector(plot, "time"), vector(plot, "v(vctrl)"), vector(plot, "i(vcp_meter)"),
                                     stimuli.mismatch_sequence()[1], levels)
    return (up - dn) / (0.5 * (up + dn)) * 100


def figure():
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_charge(charges, out):
    fig, axes = figure()
    for corner, by_phase in charges.items():
        phases = np.array(sorted(by_phase))
        axes.plot(phases * 1e12, [by_phase[phase] * 1e15 for phase in phases], "o-", markersize=3,
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel("phase error (ps), REF leading positive")
    axes.set_ylabel("charge per cycle (fC)")
    axes.legend()
    save(fig, out / "charge_phase.png")


def plot_gain_ratio(charges, out):
    fig, axes = figure()
    small = [2e-12, 10e-12, 50e-12, 100e-12, 150e-12, 200e-12]
    for corner, by_phase in charges.items():
        zero = by_phase[0]
        for sign, style in ((1, "o-"), (-1, "s--")):
            gains = [(by_phase[sign * phase] - zero) / (sign * phase) for phase in small]
            mean = np.mean(gains[2:])
            axes.plot(np.array(small) * 1e12, np.array(gains) / mean, style, markersize=3, color=COLOURS[corner],
                      label=f"{corner} {'UP' if sign > 0 else 'DN'}")
    axes.axhspan(0.75, 1.25, color="0.9", zorder=0)
    axes.set_xscale("log")
    axes.set_ylim(0.6, 1.4)
    axes.set_xlabel("|phase error| (ps)")
    axes.set_ylabel("gain over mean gain, 50 to 200 ps")
    axes.legend(fontsize=6, ncol=3)
    save(fig, out / "gain_ratio.png")


def plot_mismatch(errors, levels, out):
    fig, axes = figure()
    for corner, error in errors.items():
        axes.plot(levels, error, color=COLOURS[corner], label=corner)
    axes.axhspan(-6, 6, color="0.9", zorder=0)
    axes.set_xlabel("CPOUT (V)")
    axes.set_ylabel("(Iup - Idn) / mean (%)")
    axes.set_ylim(-8, 8)
    axes.legend()
    save(fig, out / "mismatch.png")


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    run = pathlib.Path(argv[0]) / "spec"
    out = pathlib.Path(argv[1] if len(argv) == 2 else "doc")
    levels = np.linspace(schedule.MISMATCH_LOW + 0.002, schedule.MISMATCH_HIGH - 0.002, 57)
    try:
        charges = {corner: deadzone_charges(run / "deadzone" / corner / "deadzone.raw") for corner in CORNERS}
        errors = {corner: mismatch_error(run / "mismatch" / corner / "mismatch.raw", levels) for corner in CORNERS}
    except (RawError, MeasureError, OSError) as error:
        print(f"enndz_meas.plots: {error}", file=sys.stderr)
        return 1
    plot_charge(charges, out)
    plot_gain_ratio(charges, out)
    plot_mismatch(errors, levels, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
