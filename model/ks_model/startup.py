from . import run, tables

CORNERS = ("tt", "ss_hot", "ff_cold")


class StartupError(RuntimeError):
    pass


# Lock from reset and relock after standby at each rate, worst over the detector
# offsets and release phases of bench model, with the cell noise off.
def corner_rows(rate_tables, controller_class, corner, rates=run.RATES_HZ):
    rows = []
    for rate in rates:
        locks = run.lock_sweep(rate_tables, controller_class, 0.0, rates=(rate,))
        relocks = run.relock_sweep(rate_tables, controller_class, 0.0, rates=(rate,))
        failed = [result for result in locks + relocks if result["failed"]]
        if failed:
            first = failed[0]
            raise StartupError(f"{corner} at {rate / 1e9:.2f} GHz: {len(failed)} cases failed, the first "
                               f"with the detector offset at {first['offset_ps']:+.0f} ps, line less period "
                               f"{first['line_error_ps']:+.1f} ps")
        slowest = run.worst(locks, "cycles")
        relock = run.worst(relocks, "relock_cycles")
        period = run.period_ps(rate)
        radixes = [result["u"] for result in locks]
        rows.append({
            "corner": corner, "rate_hz": rate, "period_ps": period,
            "lock_cycles": slowest["cycles"], "lock_ns": slowest["cycles"] * period / 1000,
            "lock_offset_ps": slowest["offset_ps"], "lock_phase": slowest["phase"],
            "relock_cycles": relock["relock_cycles"], "relock_ns": relock["relock_cycles"] * period / 1000,
            "u_low": min(radixes), "u_high": max(radixes),
            "cal_fail_cases": sum(result["cal_fail"] for result in locks),
            "table": "312" if rate < run.SLOW_TABLE_BELOW_HZ else "156",
        })
    return rows


def sweep(corners=CORNERS, folder=None, controller_class=None, rates=run.RATES_HZ):
    controller_class = controller_class or run.default_controller()
    rows = []
    for corner in corners:
        rows += corner_rows(run.RateTables(*tables.read_corner(corner, folder)), controller_class, corner, rates)
    return rows


def print_rows(rows):
    print("startup: corner rate_ghz table lock_cycles lock_ns relock_cycles relock_ns u cal_fail_cases")
    for row in rows:
        print(f"startup: {row['corner']} {row['rate_hz'] / 1e9:.2f} {row['table']} {row['lock_cycles']} "
              f"{row['lock_ns']:.1f} {row['relock_cycles']} {row['relock_ns']:.1f} "
              f"{row['u_low']}-{row['u_high']} {row['cal_fail_cases']}")
    print_summary(rows)


def print_summary(rows):
    lock = run.worst(rows, "lock_cycles")
    relock = run.worst(rows, "relock_cycles")
    print(f"startup: slowest lock at {lock['corner']}, {lock['rate_hz'] / 1e9:.2f} GHz, detector offset "
          f"{lock['lock_offset_ps']:+.0f} ps; cell noise off")
    run.report("startup_lock_cycles", lock["lock_cycles"], 0)
    run.report("startup_relock_cycles", relock["relock_cycles"], 0)
    run.report("startup_cal_fail_cases", sum(row["cal_fail_cases"] for row in rows), 0)


def command(arguments, controller_class=None):
    rates = [float(rate) for rate in arguments.rates.split(",")] if arguments.rates else run.RATES_HZ
    corners = arguments.corner or CORNERS
    for corner in corners:
        print(f"startup: tables of {corner}: {', '.join(tables.corner_paths(corner, arguments.tables))}")
    print_rows(sweep(corners, arguments.tables, controller_class, rates))
    return 0
