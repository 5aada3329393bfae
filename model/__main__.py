import argparse
import sys

from model.figures import figures
from model.parameters import ParameterError, load


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Figures of the biquad's model from a parameter file")
    parser.add_argument("parameters", help="JSON file written by the model bench")
    args = parser.parse_args()
    try:
        values = figures(load(args.parameters))
    except (ParameterError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
