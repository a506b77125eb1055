import os
import sys
from pathlib import Path

from haultrim import loop, spice


def figures_of(text, source):
    try:
        figures = spice.values(text)
    except spice.SpiceError as error:
        raise loop.LoopError(f"{source}: {error}") from None
    if "sourced_offset_mv" not in figures:
        raise loop.LoopError(f"{source}: no figure sourced_offset_mv")
    if figures.get("window_edges") != 0:
        raise loop.LoopError(f"{source}: the trip point lies on the edge of the search range "
                             f"(window_edges = {figures.get('window_edges')})")
    return figures


# The post of the loop_residual bench, which signoff runs on each run's output in $SIGNOFF_DIR. It fails when the
# run printed no transfer or trip point, or when the trip point lies on the edge of the bench's search.
def report(text, source="run.log"):
    figures = figures_of(text, source)
    transfer = loop.transfer_from_figures(figures, source)
    found = loop.residual(transfer, figures["sourced_offset_mv"])
    return "\n".join(f"{name} = {value:.6g}" for name, value in found.items())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("haultrim.residual: give a run.log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        print(report(path.read_text(), str(path)))
    except (OSError, loop.LoopError) as error:
        print(f"haultrim.residual: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
