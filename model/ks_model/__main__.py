import argparse
import sys

from . import tables


def numbers(text, count, name):
    values = [float(value) for value in text.split(",")]
    if len(values) != count:
        raise argparse.ArgumentTypeError(f"{name}: {count} comma-separated values expected")
    return values


def mem_command(arguments):
    table = tables.read(arguments.table)
    lines = tables.write_mem(table, arguments.out)
    print(f"mem_lines = {lines}")


def synth_command(arguments):
    table = tables.synth(
        arguments.tmin, arguments.unit, arguments.step, arguments.fine, arguments.half,
        cell_errors=numbers(arguments.cell_errors, 4, "--cell-errors"),
        coarse_errors=numbers(arguments.coarse_errors, 16, "--coarse-errors") if arguments.coarse_errors else None,
        step_errors=numbers(arguments.step_errors, 7, "--step-errors") if arguments.step_errors else None,
        corner=arguments.corner)
    settings = " ".join(f"{name}={value}" for name, value in vars(arguments).items()
                        if name not in ("command", "handler", "out", "mem", "corner") and value is not None)
    tables.write(table, arguments.out, f"written by ks_model synth ({settings})")
    if arguments.mem:
        tables.write_mem(table, arguments.mem)


def run_command(arguments):
    from . import run
    return run.main(arguments)


def rate_command(arguments):
    from . import run
    return run.rate_report(arguments)


def parser():
    top = argparse.ArgumentParser(prog="ks-model")
    commands = top.add_subparsers(dest="command", required=True)

    mem = commands.add_parser("mem", help="plant memory for the logic bench")
    mem.add_argument("--table", required=True)
    mem.add_argument("--out", required=True)
    mem.set_defaults(handler=mem_command)

    synth = commands.add_parser("synth", help="synthetic segment table, delays in ps")
    synth.add_argument("--tmin", type=float, required=True)
    synth.add_argument("--unit", type=float, required=True)
    synth.add_argument("--step", type=float, required=True)
    synth.add_argument("--fine", type=float, required=True)
    synth.add_argument("--half", type=float, help="half load, fine/2 when not given")
    synth.add_argument("--cell-errors", default="0,0,0,0",
                       help="ps added to the 1, 2, 4 and 8 unit cells")
    synth.add_argument("--coarse-errors", help="sixteen values in ps added to coarse codes 0 to 15")
    synth.add_argument("--step-errors", help="seven values in ps added to step cells 1 to 7")
    synth.add_argument("--corner", default="synthetic")
    synth.add_argument("--out", required=True)
    synth.add_argument("--mem", help="also write the plant memory here")
    synth.set_defaults(handler=synth_command)

    run = commands.add_parser("run", help="model figures for one corner's table")
    run.add_argument("--table", required=True)
    run.add_argument("--noise", help="noise CSV of benches/lib/noise.tcl")
    run.add_argument("--sensitivity", help="supply sensitivity CSV of benches/lib/noise.tcl")
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("--quick", action="store_true", help="fewer start phases and seeds")
    run.add_argument("--trace", help="write the agreement run's code against time here")
    run.set_defaults(handler=run_command)

    rate = commands.add_parser("rate", help="lock time, dither and jitter at one rate")
    add_rate_arguments(rate)
    return top


def add_rate_arguments(rate):
    rate.add_argument("--table", required=True)
    rate.add_argument("--rate", type=float, required=True, help="input clock in Hz")
    rate.add_argument("--noise")
    rate.add_argument("--sensitivity")
    rate.add_argument("--seed", type=int, default=1)
    rate.set_defaults(handler=rate_command)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    # ks-model --table X --rate R is the short form of the rate command
    if argv and argv[0].startswith("-") and argv[0] not in ("-h", "--help"):
        argv = ["rate"] + argv
    arguments = parser().parse_args(argv)
    try:
        status = arguments.handler(arguments)
    except (tables.TableError, ValueError, OSError) as error:
        print(f"ks-model: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
