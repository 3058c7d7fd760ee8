"""python3 -m enndz_meas.model_loop RUN OUTPUT: frequency step of the synthesizer loop on the model.

RUN is the --out folder of a model bench run at tt, ss_cold and ff_hot, whose parameter files are used.
OUTPUT is a CSV file with one row a corner; each corner's cycle-by-cycle record is written beside it
as OUTPUT_CORNER.csv.
"""

import csv
import pathlib
import sys

import numpy as np

from . import model, schedule as s
from .charge import MeasureError
from .model_curve import CORNERS, parameter_file

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOOP_SOURCES = [ROOT / "model" / name for name in ("enndz_loop_tb.sv", "enndz_loop.sv", "enndz_pfdcp.sv")]

KVCO = 500e6
SHIFT = -25e6
T_SHIFT = 3e-6
T_STOP = 15e-6
F_LOCK = 2.4e9
# settled once the vco frequency stays within 1 percent of the step
SETTLED = 0.01
AVERAGE = 1e-6


def run_loop(work, parameters, name, kvco=KVCO, shift=SHIFT, t_shift=T_SHIFT, t_stop=T_STOP):
    settings = {"KVCO": f"{kvco:.9g}", "SHIFT": f"{shift:.9g}", "T_SHIFT": f"{t_shift * 1e12:.1f}",
                "T_STOP": f"{t_stop * 1e12:.1f}"}
    program = model.build_model(work, parameters, name, LOOP_SOURCES, settings)
    return model.simulate(work, program, [], name)


def cycle_table(lines):
    """One row a REF cycle: REF edge, the FB edge of the same count, and the state at the REF falling edge."""
    refs, fbs, mids = [], [], []
    for line in lines:
        parts = line.split()
        if not parts:
            continue
        try:
            if parts[0] == "ref" and len(parts) == 2:
                refs.append(float(parts[1]) * 1e-12)
            elif parts[0] == "fb" and len(parts) == 2:
                fbs.append(float(parts[1]) * 1e-12)
            elif parts[0] == "mid" and len(parts) == 5:
                mids.append([float(parts[1]) * 1e-12, float(parts[2]), float(parts[3]), float(parts[4])])
        except ValueError:
            raise MeasureError(f"unreadable loop line {line!r}") from None
    count = min(len(refs), len(fbs), len(mids))
    if count < 10:
        raise MeasureError(f"the loop ran only {count} cycles")
    mids = np.array(mids[:count])
    charge = np.diff(np.concatenate(([0.0], mids[:, 3])))
    return {
        "ref": np.array(refs[:count]),
        "phase_error": np.array(fbs[:count]) - np.array(refs[:count]),
        "mid": mids[:, 0],
        "vctrl": mids[:, 1],
        "frequency": mids[:, 2],
        "charge": charge,
    }


def step_figures(table, shift=SHIFT, t_shift=T_SHIFT, average=AVERAGE):
    """Settling time, overshoot of VCTRL, its move, the peak phase error and the cycles slipped."""
    mid, vctrl, frequency = table["mid"], table["vctrl"], table["frequency"]
    before = (mid > t_shift - average) & (mid < t_shift)
    tail = mid > mid[-1] - average
    after = mid > t_shift
    if not before.any() or not tail.any() or not after.any():
        raise MeasureError("the loop run does not span the step")
    start, final = float(np.mean(vctrl[before])), float(np.mean(vctrl[tail]))
    move = final - start
    if abs(move) < 1e-6:
        raise MeasureError("VCTRL does not move after the step")
    beyond = (vctrl[after] - final) / move
    away = np.nonzero(after & (np.abs(frequency - F_LOCK) > SETTLED * abs(shift)))[0]
    if not len(away):
        raise MeasureError("the frequency never leaves its settling band")
    if away[-1] + 1 >= len(mid) or mid[away[-1] + 1] > mid[-1] - average:
        raise MeasureError("the loop has not settled an averaging time before the end of the run")
    error = table["phase_error"][after]
    return {
        "settle_us": (mid[away[-1] + 1] - t_shift) * 1e6,
        "overshoot_pct": float(np.max(beyond)) * 100,
        "vctrl_move_mv": move * 1e3,
        "peak_phase_error_ps": float(error[np.argmax(np.abs(error))]) * 1e12,
        "slipped_cycles": int(np.max(np.floor(np.abs(table["phase_error"]) / s.PERIOD))),
        "final_phase_error_ps": float(np.mean(table["phase_error"][tail])) * 1e12,
    }


def write_cycles(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ref_ns", "phase_error_ps", "mid_ns", "vctrl_v", "frequency_hz", "charge_fc"])
        for row in zip(table["ref"], table["phase_error"], table["mid"], table["vctrl"], table["frequency"],
                       table["charge"]):
            writer.writerow([f"{row[0] * 1e9:.6f}", f"{row[1] * 1e12:.4f}", f"{row[2] * 1e9:.6f}", f"{row[3]:.9f}",
                             f"{row[4]:.3f}", f"{row[5] * 1e15:.6f}"])


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, output = argv[0], pathlib.Path(argv[1])
    work = output.with_suffix("")
    work.mkdir(parents=True, exist_ok=True)
    results = {}
    try:
        for corner in CORNERS:
            parameters = model.read_parameters(parameter_file(run, corner))
            table = cycle_table(run_loop(work, parameters, f"loop_{corner}"))
            write_cycles(output.parent / f"{output.stem}_{corner}.csv", table)
            results[corner] = step_figures(table)
    except (model.BenchError, MeasureError) as error:
        print(f"enndz_meas.model_loop: {error}", file=sys.stderr)
        return 1
    names = list(next(iter(results.values())))
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + names)
        for corner, figures in results.items():
            writer.writerow([corner] + [f"{figures[name]:.6g}" for name in names])
    print(f"VCO free-running frequency stepped by {SHIFT / 1e6:g} MHz at {T_SHIFT * 1e6:g} us, "
          f"KVCO {KVCO / 1e6:g} MHz/V, divide by 60; records in {output.parent}")
    print(f"{'corner':8} " + " ".join(f"{name:>20}" for name in names))
    for corner, figures in results.items():
        print(f"{corner:8} " + " ".join(f"{figures[name]:20.4g}" for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
