import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

from dhole import blocks, modes  # noqa: E402
from dhole.blocks import BlockError  # noqa: E402
from dhole.loop import LoopError  # noqa: E402
from dhole.measure import MeasureError  # noqa: E402
from dhole.modes import ModesError  # noqa: E402

ERRORS = (BlockError, LoopError, MeasureError, ModesError, OSError)


def main():
    parser = argparse.ArgumentParser(description="Power-down current or bypass outputs of the whole transistor level at one corner.")
    parser.add_argument("bench", choices=("powerdown", "bypass"))
    arguments = parser.parse_args()

    bench = blocks.Bench.from_environment()
    if arguments.bench == "powerdown":
        figures = modes.powerdown(bench)
    else:
        figures, sources = modes.bypass(bench)
        for name, label in sources.items():
            print(f"{name} from {label}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ERRORS as error:
        print(f"modes: {error}", file=sys.stderr)
        sys.exit(1)
