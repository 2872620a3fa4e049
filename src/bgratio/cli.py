import argparse
import sys

from .ratio import SlopeError, area_ratio, read_vbe, resistor_ratio, slope_ratio


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bgratio", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    ratio = sub.add_parser("ratio", help="R2/R1 from A and N")
    ratio.add_argument("--a", type=float, required=True)
    ratio.add_argument("--n", type=float, default=8)

    area = sub.add_parser("area", help="N from A and R2/R1")
    area.add_argument("--a", type=float, required=True)
    area.add_argument("--r2r1", type=float, required=True)

    slope = sub.add_parser("slope", help="A from a VBE(T) file, and R2/R1 for N")
    slope.add_argument("file")
    slope.add_argument("--at", type=float, default=42.5, help="temperature of the slope, C")
    slope.add_argument("--n", type=float, default=8)

    args = parser.parse_args(argv)
    try:
        if args.command == "ratio":
            print(f"r2_over_r1 = {resistor_ratio(args.a, args.n):.4f}")
        elif args.command == "area":
            print(f"n = {area_ratio(args.a, args.r2r1):.4f}")
        else:
            a = slope_ratio(read_vbe(args.file), args.at)
            print(f"a = {a:.4f}")
            print(f"r2_over_r1 = {resistor_ratio(a, args.n):.4f}")
    except (SlopeError, ValueError) as error:
        print(f"bgratio: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
