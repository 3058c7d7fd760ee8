"""python3 -m enndz_meas.model_curve RUN OUTPUT: charge per cycle against phase on the model, -T to +T.

RUN is the --out folder of a model bench run at tt, ss_cold and ff_hot, whose parameter files are used.
OUTPUT is a CSV file with one row a phase and one column a corner.
"""

import csv
import pathlib
import sys

import numpy as np

from . import model, schedule as s

CORNERS = ["tt", "ss_cold", "ff_hot"]
POINTS = 301
SPREAD = 8.0
# the ends stop 1 ps short of a whole period, where the FB edge would meet the next REF edge
END = s.PERIOD - 1e-12
CYCLES = 6
MARKED = [0, 10e-12, -10e-12, 50e-12, -50e-12, 200e-12, -200e-12, 1e-9, -1e-9]


def curve_phases(points=POINTS, spread=SPREAD, end=END):
    """Phases from -end to +end, spaced as sinh so that they are densest near zero, with MARKED added."""
    grid = np.sinh(spread * np.linspace(-1, 1, points)) / np.sinh(spread) * end
    phases = np.round(np.concatenate([grid, MARKED]) * 1e14) / 1e14
    return sorted(set(float(phase) for phase in phases))


def parameter_file(run, corner):
    return pathlib.Path(run) / "spec" / "model" / corner / model.PARAMETER_FILE


def curves(run, work, corners=CORNERS, phases=None):
    phases = phases if phases is not None else curve_phases()
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    result = {}
    for corner in corners:
        parameters = model.read_parameters(parameter_file(run, corner))
        result[corner] = model.run_model(work, parameters, phases, name=f"curve_{corner}", cycles=CYCLES)
    return phases, result


def write_csv(path, phases, result):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_ps"] + [f"charge_{corner}_fc" for corner in result])
        for phase in phases:
            writer.writerow([f"{phase * 1e12:.4f}"] + [f"{result[corner][phase] * 1e15:.6f}" for corner in result])


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, output = argv
    try:
        phases, result = curves(run, pathlib.Path(output).with_suffix(""))
    except model.BenchError as error:
        print(f"enndz_meas.model_curve: {error}", file=sys.stderr)
        return 1
    write_csv(output, phases, result)
    print(f"{len(phases)} phases from {phases[0] * 1e9:.4f} to {phases[-1] * 1e9:.4f} ns in {output}")
    print("phase_ps " + " ".join(f"{corner:>12}" for corner in result) + "  (fC)")
    for phase in sorted(MARKED) + [phases[0], phases[-1]]:
        print(f"{phase * 1e12:9.1f} " + " ".join(f"{result[corner][phase] * 1e15:12.4f}" for corner in result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
