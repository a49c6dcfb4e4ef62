"""Heights of a periodic train of hits on the channel and in its model, from the model bench's run at tt."""
import argparse
import os

import numpy as np

import model_bench
import model_sim
import spice_run
import waves

SCRIPT = "train_check"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "train.sp")
FIRST = 2e-6           # the first hit
WINDOW = 700e-9        # a height is the lowest OUT this long after its hit


def fail(message):
    raise SystemExit(f"{SCRIPT}: {message}")


def heights(time, out, period, hits):
    """OUT at rest before the train minus the lowest OUT after each hit, in volts."""
    rest = waves.baseline(time, out, FIRST, SCRIPT)
    found = []
    for index in range(hits):
        start = FIRST + index * period
        window = (time >= start) & (time <= start + WINDOW)
        if np.count_nonzero(window) < 10:
            fail(f"too few samples after hit {index}")
        found.append(rest - float(np.min(out[window])))
    if not found[0] > 0:
        fail("the first hit gives no pulse")
    return np.array(found)


def channel_heights(run, folder, period, hits):
    """Heights on transistors, with the cells, header and start-up file of a model bench run."""
    cells, header = (os.path.join(run, name) for name in ("cells.spice", "header.spice"))
    init = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(run))), "spice")
    for path in (cells, header, os.path.join(init, ".spiceinit")):
        if not os.path.exists(path):
            fail(f"the model bench run lacks {path}")
    try:
        with open(DECK) as stream:
            text = model_bench.strip_cells(stream.read())
    except OSError as error:
        fail(f"cannot read the deck: {error}")
    deck = spice_run.compose(text, [cells, os.path.join(ROOT, "spice", "channel.spice")],
                             [f'.include "{header}"', f".param period={period:g} hits={hits}"], SCRIPT)
    os.makedirs(folder, exist_ok=True)
    spice_run.run(folder, "train", deck, "train.txt", SCRIPT, init=init)
    time, (out, _) = waves.load_columns(os.path.join(folder, "train.txt"), 2, SCRIPT)
    return heights(time, out, period, hits)


def model_heights(run, folder, period, hits):
    params = model_sim.read_params(os.path.join(run, "model_params.txt"))
    values = model_sim.figures(model_sim.run(folder, "model_train", params,
                                             [f"+period_ns={period * 1e9:g}", f"+hits={hits}"]))
    try:
        return np.array([values[f"height_mv_{index}"] for index in range(hits)]) * 1e-3
    except KeyError as error:
        fail(f"the model printed no {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench at tt")
    parser.add_argument("--period", type=float, default=5e-6, help="time between hits in seconds")
    parser.add_argument("--hits", type=int, default=30)
    parser.add_argument("--folder", default="build/train-check")
    args = parser.parse_args()
    if not args.period > 2 * WINDOW or args.hits < 2:
        fail("the period must exceed twice the window, and two hits are the least")

    folder = os.path.join(args.folder, f"period_{args.period * 1e9:.0f}ns")
    channel = channel_heights(os.path.abspath(args.run), folder, args.period, args.hits)
    model = model_heights(args.run, folder, args.period, args.hits)
    print(f"# hits of 1640 e- every {args.period * 1e6:g} us; heights in mV from OUT at rest, "
          "and in % of each one's first")
    print("hit channel_mv model_mv channel_pct model_pct")
    for index in range(args.hits):
        print(f"{index} {channel[index] * 1e3:.3f} {model[index] * 1e3:.3f} "
              f"{channel[index] / channel[0] * 100:.2f} {model[index] / model[0] * 100:.2f}")


if __name__ == "__main__":
    main()
