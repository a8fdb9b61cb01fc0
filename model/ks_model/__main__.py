import argparse
import sys

from . import noise, tables

NODE_HEADER = ["node", "block", "file", "subckt", "cell_node", "controls"]


def numbers(text, count, name):
    values = [float(value) for value in text.split(",")]
    if len(values) != count:
        raise argparse.ArgumentTypeError(f"{name}: {count} comma-separated values expected")
    return values


def mem_command(arguments):
    table = tables.read(arguments.table, partial=arguments.partial)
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


def noise_plan_command(arguments):
    nodes = noise.data_rows(arguments.nodes, NODE_HEADER)
    names = [node["node"] for node in nodes]
    time, columns = noise.read_wrdata(arguments.probe, 2 + len(names))
    source_edges = noise.crossings(time, columns[0], arguments.vdd / 2, True)
    if source_edges.size < arguments.probe_cycle + 1:
        raise noise.NoiseError(f"{arguments.probe}: {source_edges.size} input edges, "
                               f"fewer than {arguments.probe_cycle + 1}")
    first = source_edges[0]
    edge = source_edges[arguments.probe_cycle]
    kick_cycle = arguments.first_cycle + noise.REFERENCE_CYCLES if arguments.kick_cycle is None else arguments.kick_cycle
    settled = noise.check_settled(time, columns[2:], names, arguments.vdd, arguments.period, edge,
                                  source_edges[kick_cycle:arguments.probe_cycle])
    print(f"noise: from input cycle {kick_cycle} every node crosses half supply within "
          f"{settled * 1e15:.4f} fs of its crossing in cycle {arguments.probe_cycle}")
    plan = noise.plan_kicks(time, columns[2:], names, arguments.vdd, arguments.period, edge,
                            arguments.first_cycle, arguments.charge, arguments.copies, kick_cycle)

    def edge_of(cycle):
        return first + cycle * arguments.period

    with open(arguments.include, "w") as handle:
        handle.write("\n".join(noise.kick_lines(plan, edge_of)) + "\n")
    with open(arguments.plan, "w") as handle:
        handle.write("cycle,copy,edge_s,node,offset_ps,time_s,charge_ac\n")
        for kick in plan:
            handle.write(f"{kick['cycle']},{kick['copy']},{edge_of(kick['cycle']):.6e},{kick['node']},"
                         f"{kick['offset_ps']:.4f},{kick['time']:.6e},{kick['charge_ac']}\n")
    print(f"noise: {len(plan)} kicks and quiet cycles planned, last cycle {plan[-1]['cycle']}, "
          f"kicked copies {arguments.copies}")


def noise_combine_command(arguments):
    nodes = noise.data_rows(arguments.nodes, NODE_HEADER)
    plan = []
    for row in noise.data_rows(arguments.plan, ["cycle", "copy", "edge_s", "node", "offset_ps", "time_s",
                                                "charge_ac"]):
        plan.append({"cycle": int(row["cycle"]), "copy": int(row["copy"]), "edge": float(row["edge_s"]),
                     "node": row["node"], "offset_ps": float(row["offset_ps"]), "time": float(row["time_s"]),
                     "charge_ac": float(row["charge_ac"])})
    edges = {kick["cycle"]: kick["edge"] for kick in plan}
    copies = max(kick["copy"] for kick in plan) + 1
    time, columns = noise.read_wrdata(arguments.kicks, copies + 2)
    shifts, baseline = noise.kick_shifts(time, columns[0], columns[1:-1], columns[-1], arguments.vdd, plan,
                                         edges.__getitem__, arguments.period)
    print(f"noise: the copies differ by {baseline:.2f} fs without a kick")
    device_psd = {}
    for item in arguments.device:
        model, path = item.split("=", 1)
        frequency, (psd,) = noise.read_wrdata(path, 1)
        device_psd[model] = noise.band_split(frequency, psd ** 2)
    texts = {}
    for node in nodes:
        if node["file"] not in texts:
            with open(node["file"]) as handle:
                texts[node["file"]] = handle.read()
    with open(arguments.shifts, "w") as handle:
        handle.write("node,offset_ps,shift_fs\n")
        handle.writelines(f"{kick['node']},{kick['offset_ps']:.4f},{kick['shift_fs']:.3f}\n" for kick in shifts)
    rows = noise.combine(shifts, nodes, device_psd, texts)
    noise.write(rows, arguments.out, arguments.corner)
    estimate = noise.read(arguments.out)
    for block, value in estimate.block_rms().items():
        print(f"noise_{block}_ps = {value:.4f}")
    print(f"noise_path_ps = {estimate.jitter():.4f}")


def sensitivity_command(arguments):
    codes = [tuple(int(value) for value in code.split(",")) for code in arguments.codes]
    time, columns = noise.read_wrdata(arguments.wave, 6)
    delays = [noise.cycle_delays(time, columns[2 * copy], columns[2 * copy + 1], arguments.vdd,
                                 arguments.after, len(codes), arguments.period) for copy in range(3)]
    with open(arguments.out, "w") as handle:
        handle.write(f"# kiel-strobe supply sensitivity, corner {arguments.corner}, one segment at "
                     f"vdd -{arguments.step} mV, vdd and +{arguments.step} mV (schematic)\n")
        handle.write(",".join(noise.SENSITIVITY_HEADER) + "\n")
        for code, low, nominal, high in zip(codes, *delays):
            handle.write(",".join(str(value) for value in code) +
                         f",{low:.3f},{nominal:.3f},{high:.3f},{arguments.step}\n")
    sensitivity = noise.read_sensitivity(arguments.out)
    for delay, slope in zip(sensitivity.delays, sensitivity.slopes):
        print(f"noise: segment {delay:.2f} ps moves {slope * 1000:.1f} fs a mV")


def run_command(arguments):
    from . import run
    return run.main(arguments)


def step_command(arguments):
    from . import run
    return run.step_report(arguments)


def rate_command(arguments):
    from . import run
    return run.rate_report(arguments)


def startup_command(arguments):
    from . import startup
    return startup.command(arguments)


def parser():
    top = argparse.ArgumentParser(prog="ks-model")
    commands = top.add_subparsers(dest="command", required=True)

    mem = commands.add_parser("mem", help="plant memory for the logic bench")
    mem.add_argument("--table", required=True)
    mem.add_argument("--out", required=True)
    mem.add_argument("--partial", action="store_true",
                     help="accept a table of the lower coarse rows and steps 0 and 1; other codes are written as 0")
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

    run = commands.add_parser("run", help="model figures for one corner's tables")
    run.add_argument("--table", required=True, help="table at the 156.25 ps pulse, or the one table of every rate")
    run.add_argument("--slow-table", help="table at the 312.5 ps pulse, for the rates below 2.4 GHz")
    run.add_argument("--noise", help="noise CSV of benches/lib/noise.tcl")
    run.add_argument("--sensitivity", help="supply sensitivity CSV of benches/lib/noise.tcl")
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("--quick", action="store_true", help="fewer start phases and seeds")
    run.add_argument("--trace", help="write the agreement run's code against time here")
    run.set_defaults(handler=run_command)

    plan = commands.add_parser("noise-plan", help="kick times from the probe run")
    plan.add_argument("--probe", required=True)
    plan.add_argument("--nodes", required=True)
    plan.add_argument("--vdd", type=float, required=True)
    plan.add_argument("--period", type=float, required=True)
    plan.add_argument("--probe-cycle", type=int, required=True)
    plan.add_argument("--first-cycle", type=int, required=True, help="first of the quiet cycles")
    plan.add_argument("--kick-cycle", type=int, help="first kicked cycle, by default the one after the quiet cycles")
    plan.add_argument("--charge", type=float, required=True, help="aC a kick")
    plan.add_argument("--copies", type=int, default=1, help="kicked copies of the path, which take the kicks in turn")
    plan.add_argument("--include", required=True)
    plan.add_argument("--plan", required=True)
    plan.set_defaults(handler=noise_plan_command)

    combine = commands.add_parser("noise-combine", help="per-node jitter from kicks and device noise")
    combine.add_argument("--nodes", required=True)
    combine.add_argument("--plan", required=True)
    combine.add_argument("--kicks", required=True)
    combine.add_argument("--vdd", type=float, required=True)
    combine.add_argument("--period", type=float, required=True)
    combine.add_argument("--device", action="append", default=[], help="MODEL=PATH of its noise spectrum")
    combine.add_argument("--corner", required=True)
    combine.add_argument("--shifts", required=True)
    combine.add_argument("--out", required=True)
    combine.set_defaults(handler=noise_combine_command)

    supply = commands.add_parser("sensitivity", help="segment delay against supply")
    supply.add_argument("--wave", required=True)
    supply.add_argument("--codes", nargs="+", required=True, help="C,k,f,h of each cycle")
    supply.add_argument("--vdd", type=float, required=True)
    supply.add_argument("--period", type=float, required=True)
    supply.add_argument("--after", type=float, required=True, help="first input edge of the codes follows this time")
    supply.add_argument("--step", type=float, required=True, help="supply step in mV")
    supply.add_argument("--corner", required=True)
    supply.add_argument("--out", required=True)
    supply.set_defaults(handler=sensitivity_command)

    step = commands.add_parser("step", help="time to locked after the 4 ps period step, noise off")
    step.add_argument("--table", required=True)
    step.add_argument("--trace", help="write the code against time here")
    step.add_argument("--partial", action="store_true",
                      help="accept a table of the lower coarse rows and steps 0 and 1, as bench loop measures it")
    step.set_defaults(handler=step_command)

    rate = commands.add_parser("rate", help="lock, relock, dither and jitter at one rate")
    add_rate_arguments(rate)

    startup = commands.add_parser("startup", help="lock from reset and relock at every rate, noise off")
    startup.add_argument("--corner", action="append", help="corner of the installed tables, every corner if none")
    startup.add_argument("--tables", help="folder of CORNER_156.csv and CORNER_312.csv instead of the installed ones")
    startup.add_argument("--rates", help="comma-separated rates in Hz, nine from 1.6 to 3.2 GHz if none")
    startup.set_defaults(handler=startup_command)
    return top


def add_rate_arguments(rate):
    rate.add_argument("--table", help="table at the 156.25 ps pulse, or the one table of every rate")
    rate.add_argument("--slow-table", help="table at the 312.5 ps pulse, for the rates below 2.4 GHz")
    rate.add_argument("--corner", help="tt, ss_hot or ff_cold: both tables of that corner instead of --table")
    rate.add_argument("--tables", help="folder of CORNER_156.csv and CORNER_312.csv instead of the installed ones")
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
    except (tables.TableError, ValueError, OSError, RuntimeError) as error:
        print(f"ks-model: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
