"""Gain compression and IM3 of the model against input power, from the model runs of a sign-off run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import model as bench  # noqa: E402
from measure import MeasureError, model, twotone  # noqa: E402
from measure.twotone import load  # noqa: E402

PARAMETERS = ["lna_gain_db", "lna_phase_deg", "balun_gain_db", "balun_phase_deg", "imbalance_db",
              "phase_error_deg", "cubic"]
LEVELS_DBM = np.arange(-50.0, -27.9, 2.0)
FIT_RANGE_DBM = (-40.0, -28.0)
FIGURE = re.compile(r"^([a-z]\w*) = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$")
PROGRESS = re.compile(r"^[a-z]\w*: ")


def read_figures(path):
    """The figures that a model command printed, with its progress lines skipped."""
    if not path.is_file():
        raise MeasureError("missing file %s; run signoff run signoff/geobal.toml first" % path)
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if match:
            if match[1] in figures:
                raise MeasureError("%s line %d: %s printed twice" % (path, number, match[1]))
            figures[match[1]] = float(match[2])
        elif line.strip() and not PROGRESS.match(line.strip()):
            raise MeasureError("%s line %d: unread line %r" % (path, number, line.strip()[:80]))
    missing = [name for name in ["model_" + name for name in PARAMETERS] + ["iip3_dbm"] if name not in figures]
    if missing:
        raise MeasureError("%s: no figure %s" % (path, " ".join(missing)))
    return figures


def sweep(figures, folder):
    """Per-tone output power of a tone and of IM3 at each input level, worse side."""
    card = model.model_card([(name, figures["model_" + name]) for name in PARAMETERS])
    tones, products = [], []
    for index, level in enumerate(LEVELS_DBM):
        amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        place = folder / ("level_%d" % index)
        bench.simulate(place, "model_twotone", bench.compose("model_twotone.spice",
                                                             [card, ".param amp=%.9g" % amplitude]))
        time, emf, differential = load(str(place / "twotone.dat"))
        found = {name: value for name, value, _ in twotone.intercept(time, emf, differential, str(place))}
        tones.append(level + found["tone_gain_db"])
        products.append(level + found["tone_gain_db"] + max(found["im3_low_dbc"], found["im3_high_dbc"]))
    return np.array(tones), np.array(products)


def main(argv):
    if len(argv) < 3:
        print("usage: model_curves.py RUN_FOLDER OUTPUT.png CORNER...", file=sys.stderr)
        return 2
    run, output, corners = Path(argv[0]), Path(argv[1]), argv[2:]
    figure, axes = plt.subplots(2, len(corners), figsize=(6, 4.8), dpi=100, sharex=True, sharey="row",
                                squeeze=False, gridspec_kw={"height_ratios": [2.2, 1]})
    try:
        for axis, lower, corner in zip(axes[0], axes[1], corners):
            # Rebuild the model of this corner
            figures = read_figures(run / "spec" / "model" / corner / "command.log")
            print("model_curves: %s, IIP3 %.2f dBm" % (corner, figures["iip3_dbm"]), file=sys.stderr)
            tones, products = sweep(figures, ROOT / "build" / "model_curves" / corner)

            # Draw the tone and IM3 with their small-signal slopes
            gain = tones[0] - LEVELS_DBM[0]
            axis.plot(LEVELS_DBM, tones, "o-", markersize=3, label="tone")
            axis.plot(LEVELS_DBM, products, "s-", markersize=3, label="IM3")
            intercept = figures["iip3_dbm"]
            line = np.array([LEVELS_DBM[0], intercept])
            axis.plot(line, line + gain, ":", color="grey")
            axis.plot(line, intercept + gain + 3 * (line - intercept), ":", color="grey")
            axis.axvspan(*FIT_RANGE_DBM, color="0.92", zorder=0, label="harmonic fit, one tone")
            axis.set_title("%s, IIP3 %.1f dBm" % (corner, intercept), fontsize=9)
            axis.grid(alpha=0.3)

            # Draw the gain of one tone against level
            lower.plot(LEVELS_DBM, tones - LEVELS_DBM - gain, "o-", markersize=3)
            lower.axvspan(*FIT_RANGE_DBM, color="0.92", zorder=0)
            lower.set_xlabel("input power per tone (dBm)")
            lower.grid(alpha=0.3)
    except MeasureError as error:
        print("model_curves: %s" % error, file=sys.stderr)
        return 1
    axes[0][0].set_ylabel("output per tone (dBm)")
    axes[1][0].set_ylabel("gain change (dB)")
    axes[0][0].legend(loc="lower right", fontsize=8)
    figure.suptitle("Model two-tone at 5.18 and 5.22 GHz, rebuilt from the model bench of %s" % run, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print("model_curves: wrote %s" % output, file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
