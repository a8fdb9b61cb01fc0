"""Cycle-exact mirror of the control logic in rtl/ks_ctrl.sv."""

import argparse
import sys

U_RESET = 48
X_TOP = 256
REFINE_SAMPLES = 840
REFINE_HALF = 420

ADDR_MODE = 0x0
ADDR_PRESET_L = 0x1
ADDR_PRESET_U = 0x2
ADDR_COARSE = 0x4
ADDR_X = 0x5
ADDR_U = 0x6
ADDR_STATUS = 0x7
ADDR_C1 = 0x8
ADDR_X1 = 0x9
ADDR_X2 = 0xA

S_HOLD, S_RAMP, S_SEARCH1, S_SEARCH2, S_LOAD, S_TRACK, S_RESEARCH, S_REFINE = range(8)
STATE_NAMES = ("hold", "ramp", "search1", "search2", "load", "track", "research", "refine")

R_ENTER, R_EDGE1, R_EDGE2, R_CHECK, R_UPDATE, R_RETURN, R_RELEASE = range(7)


def code_up(c, x, u):
    """(limit, c, x) one code above (c, x)."""
    if c == 15:
        return (1, c, x) if x >= X_TOP else (0, c, x + 1)
    if x + 1 >= u:
        return (0, c + 1, 0)
    return (0, c, x + 1)


def code_down(c, x, u):
    """(limit, c, x) one code below (c, x)."""
    if x != 0:
        return (0, c, x - 1)
    if c != 0:
        return (0, c - 1, (u - 1) & 0x1FF)
    return (1, c, x)


def code_offset(c, x, u, offset):
    """(c, x) at L + 2*offset - 32 for U > 16, clamped at both ends of the line."""
    total = x + 2 * offset - 32
    if total < 0:
        if total + u >= 0:
            return (c - 1, total + u) if c >= 1 else (0, 0)
        return (c - 2, total + 2 * u) if c >= 2 else (0, 0)
    if c == 15:
        return (c, X_TOP) if total > X_TOP else (c, total)
    if total < u:
        return (c, total)
    if c == 14 or total < 2 * u:
        return (c + 1, total - u)
    return (c + 2, total - 2 * u)


def segment_code(c, x):
    """(coarse, step tap, loads on, half) as driven on the segment ports."""
    if x >= X_TOP:
        return (c, 7, 16, 0)
    return (c, x >> 5, (x & 31) >> 1, x & 1)


class Controller:
    """The RTL's registers and next-state logic, one clock() per ck_div edge."""

    def __init__(self, u_reset=48, mode_preset=False, preset_l=0, preset_u=48):
        if u_reset != U_RESET:
            raise ValueError(f"the RTL starts acquisition from U = {U_RESET}, not {u_reset}")
        self.mode_preset_reset = int(bool(mode_preset))
        self.preset_l_reset = preset_l & 0xFFF
        self.preset_u_reset = preset_u & 0x7F
        self.reset()

    # reset and register port

    def reset(self):
        self.reset_edges = 0
        self.late_meta = 0
        self.standby_pipe = [1, 1]
        self.mode_preset = self.mode_preset_reset
        self.mode_reacquire = 0
        self.preset_l = self.preset_l_reset
        self.preset_u = self.preset_u_reset
        self.pending_write = None
        self.q = dict(
            state=S_HOLD, c=0, x=0, u=U_RESET, phase=0, seen_low=0, wide=0, c1=0, x1=0, x2=0,
            sar_mask=0, sar_result=0, load_c=0, load_rem=0, base_c=0, base_x=0,
            next_late=(0, 0, 0), next_early=(0, 0, 0), window=0, tally=0, history=0,
            history_count=0, run_up=0, run_count=0, tracked=0, calibrated=0,
            refined=0, refine_fail=0, refine_step=R_ENTER, sample_count=0, late_count=0,
            u_refined=0, refine_ok=0, locked=0, lock_lost=0, cal_fail=0, slave_hold=0,
            latch_open=1)
        self.decision = None

    def write(self, addr, data):
        self.pending_write = (addr & 0xF, data & 0xFFFF)

    def read(self, addr):
        q = self.q
        addr &= 0xF
        if addr == ADDR_MODE:
            return (self.mode_reacquire << 1) | self.mode_preset
        if addr == ADDR_PRESET_L:
            return self.preset_l
        if addr == ADDR_PRESET_U:
            return self.preset_u
        if addr == ADDR_COARSE:
            return q["c"]
        if addr == ADDR_X:
            return q["x"]
        if addr == ADDR_U:
            return q["u"]
        if addr == ADDR_STATUS:
            return (q["locked"] | q["cal_fail"] << 1 | q["lock_lost"] << 2 | q["calibrated"] << 3
                    | q["state"] << 4 | self.standby_pipe[1] << 7 | q["slave_hold"] << 8
                    | q["refined"] << 9 | q["refine_fail"] << 10 | q["latch_open"] << 11)
        if addr == ADDR_C1:
            return q["c1"]
        if addr == ADDR_X1:
            return q["x1"]
        if addr == ADDR_X2:
            return q["x2"]
        return 0

    # observed values

    c = property(lambda self: self.q["c"])
    x = property(lambda self: self.q["x"])
    u = property(lambda self: self.q["u"])
    locked = property(lambda self: bool(self.q["locked"]))
    tracking = property(lambda self: self.q["state"] == S_TRACK)
    cal_fail = property(lambda self: bool(self.q["cal_fail"]))
    lock_lost = property(lambda self: bool(self.q["lock_lost"]))
    calibrated = property(lambda self: bool(self.q["calibrated"]))
    refined = property(lambda self: bool(self.q["refined"]))
    slave_hold = property(lambda self: bool(self.q["slave_hold"]))
    latch_open = property(lambda self: bool(self.q["latch_open"]))
    state = property(lambda self: STATE_NAMES[self.q["state"]])

    def segment_code(self):
        return segment_code(self.q["c"], self.q["x"])

    # one rising edge of ck_div

    def clock(self, pd_late, standby=0):
        """One rising edge of ck_div.

        pd_late is the bit that the first synchroniser flop takes at this edge. The
        logic uses it at the next edge, as the falling-edge second flop passes it on.
        """
        pd_late = int(bool(pd_late))
        standby = int(bool(standby))
        write, self.pending_write = self.pending_write, None
        self.decision = None

        # the reset synchroniser holds everything for two edges
        if self.reset_edges < 2:
            self.reset_edges += 1
            return

        late = self.late_meta
        standby_sync = self.standby_pipe[1]
        mode_write = write is not None and write[0] == ADDR_MODE
        preset_write = mode_write and write[1] & 1
        # only a preset write restarts, and reacquire clears at the restart decision
        restart_edge = self.q["state"] == S_HOLD and not standby_sync and not preset_write
        self.q = self._next(self.q, late, standby_sync, preset_write)

        if write is not None:
            addr, data = write
            if addr == ADDR_MODE:
                self.mode_preset = data & 1
                self.mode_reacquire = (data >> 1) & 1
            elif addr == ADDR_PRESET_L:
                self.preset_l = data & 0xFFF
            elif addr == ADDR_PRESET_U:
                self.preset_u = data & 0x7F
        if restart_edge and not mode_write:
            self.mode_reacquire = 0
        self.late_meta = pd_late
        self.standby_pipe = [standby, self.standby_pipe[0]]

    def _next(self, q, late, standby_sync, preset_write):
        d = dict(q)
        state = q["state"]
        sample_take = False
        start_full = start_track = False

        sar_next = q["sar_result"] if late else q["sar_result"] | q["sar_mask"]
        sar_trial = sar_next | (q["sar_mask"] >> 1)
        refine_wide = q["base_c"] == 15
        if state == S_RESEARCH:
            sar_full = 0x1F
        elif (refine_wide if state == S_REFINE else q["wide"]):
            sar_full = 0xFF
        else:
            sar_full = 0x7F
        x2_minus_x1 = (q["x2"] - q["x1"]) & 0xFF

        late_count = q["late_count"]
        average_late = late_count > REFINE_HALF or (late_count == REFINE_HALF and late)
        average_next = q["sar_result"] if average_late else q["sar_result"] | q["sar_mask"]
        average_trial = average_next | (q["sar_mask"] >> 1)

        # the lower pair only within two fine steps of the carry, as its span crosses
        # two step carries for most x and U reads high where sixteen loads exceed a step
        if refine_wide or q["base_x"] >> 2 or q["base_c"] == 1:
            refine_c1 = q["base_c"]
        else:
            refine_c1 = (q["base_c"] - 1) & 0xF
        refine_c2 = (refine_c1 - 1) & 0xF
        # at C = 1 the pair is (1, 0) whatever x, and at C = 0 no pair lies below
        refine_low = q["base_c"] == 0
        refine_x_start = 0x80 if refine_wide else 0x40
        return_x = (q["base_x"] - q["u_refined"]) & 0x1FF

        if standby_sync or preset_write:
            d["state"] = S_HOLD
            d["locked"] = 0
            d["phase"] = 0
            if state == S_REFINE:
                d["c"], d["x"] = q["base_c"], q["base_x"]

        elif state == S_HOLD:
            d["lock_lost"] = 0
            if self.mode_preset:
                d["u"] = U_RESET if self.preset_u == 0 else self.preset_u
                d["calibrated"] = 0
                d["cal_fail"] = 0
                d["refined"] = 0
                d["refine_fail"] = 0
                d.update(state=S_LOAD, load_c=0, load_rem=self.preset_l, phase=1)
            elif (self.mode_reacquire or not q["calibrated"] or not q["tracked"]
                  or q["u"] <= 16):
                start_full = True
            else:
                d["base_c"], d["base_x"] = q["c"], q["x"]
                d["sar_mask"] = 0x10
                d["sar_result"] = 0
                d["state"] = S_RESEARCH

        elif state == S_RAMP:
            d["phase"] = 1 - q["phase"]
            if q["phase"]:
                sample_take = True
                if late and q["seen_low"]:
                    d["c1"] = q["c"]
                    d["wide"] = 0
                    d["c"] = q["c"] - 1
                    d["x"] = 0x40
                    d["sar_mask"] = 0x40
                    d["sar_result"] = 0
                    d["state"] = S_SEARCH1
                elif q["c"] == 15:
                    d["c1"] = 16
                    d["wide"] = 1
                    d["x"] = 0x80
                    d["sar_mask"] = 0x80
                    d["sar_result"] = 0
                    d["state"] = S_SEARCH1
                else:
                    d["c"] = q["c"] + 1
                    if not late:
                        d["seen_low"] = 1

        elif state == S_SEARCH1:
            d["phase"] = 1 - q["phase"]
            if q["phase"]:
                sample_take = True
                if not q["sar_mask"] & 1:
                    d["sar_result"] = sar_next
                    d["sar_mask"] = q["sar_mask"] >> 1
                    d["x"] = sar_trial
                else:
                    d["x1"] = sar_next
                    if sar_next == sar_full or (not q["wide"] and q["c1"] < 2):
                        d["cal_fail"] = 1
                        d["x"] = sar_next
                        start_track = True
                    else:
                        d["c"] = q["c"] - 1
                        d["x"] = 0x80 if q["wide"] else 0x40
                        d["sar_mask"] = 0x80 if q["wide"] else 0x40
                        d["sar_result"] = 0
                        d["state"] = S_SEARCH2

        elif state == S_SEARCH2:
            d["phase"] = 1 - q["phase"]
            if q["phase"]:
                sample_take = True
                if not q["sar_mask"] & 1:
                    d["sar_result"] = sar_next
                    d["sar_mask"] = q["sar_mask"] >> 1
                    d["x"] = sar_trial
                else:
                    d["x2"] = sar_next
                    d["state"] = S_LOAD
                    d["load_c"] = (q["c"] + 1) & 0xF
                    d["load_rem"] = q["x1"]
                    d["phase"] = 0

        elif state == S_LOAD:
            if not q["phase"]:
                d["phase"] = 1
                if q["x2"] != sar_full and q["x2"] > q["x1"] and not x2_minus_x1 & 0x80:
                    d["u"] = x2_minus_x1 & 0x7F
                    d["calibrated"] = 1
                else:
                    d["cal_fail"] = 1
                    d["c"], d["x"] = q["load_c"], q["load_rem"] & 0x1FF
                    start_track = True
            elif q["load_c"] != 15 and q["load_rem"] >= q["u"]:
                d["load_c"] = q["load_c"] + 1
                d["load_rem"] = q["load_rem"] - q["u"]
            else:
                d["c"] = q["load_c"]
                d["x"] = X_TOP if q["load_rem"] > X_TOP else q["load_rem"]
                start_track = True

        elif state == S_TRACK:
            window = q["window"]
            if window == 0:
                d["window"] = 1
                d["next_late"] = code_down(q["c"], q["x"], q["u"])
                d["next_early"] = code_up(q["c"], q["x"], q["u"])
                if q["locked"] and q["calibrated"] and not q["refined"]:
                    d["state"] = S_REFINE
                    d["refine_step"] = R_ENTER
                    d["base_c"], d["base_x"] = q["c"], q["x"]
            elif window == 1:
                sample_take = True
                d["tally"] = late
                d["window"] = 2
            elif window == 2:
                sample_take = True
                d["tally"] = q["tally"] + late
                d["window"] = 3
            else:
                sample_take = True
                vote_late = q["tally"] + late >= 2
                d["window"] = 0
                limit, move_c, move_x = q["next_late"] if vote_late else q["next_early"]
                if not limit:
                    d["c"], d["x"] = move_c, move_x
                up = 0 if vote_late else 1
                d["history"] = ((q["history"] << 1) | up) & 0xF
                if q["history_count"] != 4:
                    d["history_count"] = q["history_count"] + 1
                if q["run_count"] != 0 and q["run_up"] == up:
                    d["run_count"] = 16 if q["run_count"] == 16 else q["run_count"] + 1
                else:
                    d["run_count"] = 1
                d["run_up"] = up
                ups = bin(d["history"]).count("1")
                if limit or d["run_count"] == 16:
                    d["lock_lost"] = 1
                    d["locked"] = 0
                elif d["history_count"] == 4 and ups == 2:
                    d["locked"] = 1

        elif state == S_RESEARCH:
            d["phase"] = 1 - q["phase"]
            mask, result = q["sar_mask"], q["sar_result"]
            if not q["phase"]:
                low = (result | (mask >> 1)) & 0x1F
                high = (result | mask | (mask >> 1)) & 0x1F
                d["next_late"] = (0,) + code_offset(q["base_c"], q["base_x"], q["u"], low)
                d["next_early"] = (0,) + code_offset(q["base_c"], q["base_x"], q["u"], high)
            else:
                sample_take = True
                _, d["c"], d["x"] = q["next_late"] if late else q["next_early"]
                if not mask & 1:
                    d["sar_result"] = sar_next
                    d["sar_mask"] = mask >> 1
                elif sar_next & 0x1F in (0, 31):
                    start_full = True
                else:
                    start_track = True

        elif state == S_REFINE:
            step = q["refine_step"]
            if step == R_ENTER:
                if refine_low:
                    d["refine_ok"] = 0
                    d["refine_step"] = R_UPDATE
                else:
                    d["c"] = refine_c1
                    d["x"] = refine_x_start
                    d["sar_mask"] = refine_x_start
                    d["sar_result"] = 0
                    d["sample_count"] = 0
                    d["late_count"] = 0
                    d["refine_step"] = R_EDGE1
            elif step in (R_EDGE1, R_EDGE2):
                if q["sample_count"] == 0:
                    d["sample_count"] = 1
                elif q["sample_count"] != REFINE_SAMPLES:
                    sample_take = True
                    d["sample_count"] = q["sample_count"] + 1
                    d["late_count"] = q["late_count"] + late
                else:
                    sample_take = True
                    d["sample_count"] = 0
                    d["late_count"] = 0
                    if not q["sar_mask"] & 1:
                        d["sar_result"] = average_next
                        d["sar_mask"] = q["sar_mask"] >> 1
                        d["x"] = average_trial
                    elif step == R_EDGE1:
                        d["x1"] = average_next
                        d["c"] = refine_c2
                        d["x"] = refine_x_start
                        d["sar_mask"] = refine_x_start
                        d["sar_result"] = 0
                        d["refine_step"] = R_EDGE2
                    else:
                        d["x2"] = average_next
                        d["c"], d["x"] = q["base_c"], q["base_x"]
                        d["refine_step"] = R_CHECK
            elif step == R_CHECK:
                d["u_refined"] = x2_minus_x1 & 0x7F
                d["refine_ok"] = int(q["x1"] != sar_full and q["x2"] != sar_full
                                     and q["x2"] > q["x1"] and not x2_minus_x1 & 0x80)
                d["refine_step"] = R_UPDATE
            elif step == R_UPDATE:
                d["refined"] = 1
                d["refine_fail"] = 1 - q["refine_ok"]
                if q["refine_ok"]:
                    u_new = q["u_refined"]
                    d["u"] = u_new
                    if q["base_c"] != 15 and q["base_x"] >= u_new:
                        d["base_c"] = q["base_c"] + 1
                        if q["base_c"] != 14 and return_x >= u_new:
                            d["base_x"] = (u_new - 1) & 0x1FF
                        else:
                            d["base_x"] = return_x
                d["refine_step"] = R_RETURN
            elif step == R_RETURN:
                d["c"], d["x"] = q["base_c"], q["base_x"]
                d["refine_step"] = R_RELEASE
            else:
                d["state"] = S_TRACK
                d["window"] = 0
                d["tally"] = 0

        if start_full:
            d.update(state=S_RAMP, c=0, x=0, u=U_RESET, phase=0, seen_low=0, c1=0, x1=0, x2=0,
                     calibrated=0, cal_fail=0, refined=0, refine_fail=0)
        if start_track:
            d.update(state=S_TRACK, window=0, tally=0, history=0, history_count=0, run_count=0,
                     locked=0)

        if d["state"] == S_TRACK:
            d["tracked"] = 1
        elif d["state"] not in (S_HOLD, S_REFINE):
            d["tracked"] = 0
        d["slave_hold"] = int(d["state"] == S_REFINE)
        # one cycle late into tracking, so the latch never closes on a changing code
        d["latch_open"] = int(d["state"] not in (S_TRACK, S_REFINE)
                              or q["state"] not in (S_TRACK, S_REFINE))

        if sample_take:
            self.decision = late
        return d


# conformance trace

def read_samples(path):
    """(pd_late, standby) pairs, one line each: a pd_late bit and an optional standby bit."""
    samples = []
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            text = text.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) > 2 or any(field not in ("0", "1") for field in fields):
                raise ValueError(f"{path}:{number}: expected a pd_late bit and an optional "
                                 f"standby bit, not {text!r}")
            samples.append((int(fields[0]), int(fields[1]) if len(fields) == 2 else 0))
    if not samples:
        raise ValueError(f"{path}: no samples")
    return samples


def trace(samples, out):
    controller = Controller()
    controller.reset()
    for edge, (pd_late, standby) in enumerate(samples):
        controller.clock(pd_late, standby)
        out.write(f"{edge} {controller.c} {controller.x} {controller.u} {controller.state} "
                  f"{int(controller.locked)}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ks_model.control",
                                     description="trace of the control logic on a sample file")
    parser.add_argument("--trace", required=True, metavar="SAMPLES",
                        help="pd_late bits, one a line, each optionally followed by a standby bit")
    arguments = parser.parse_args(argv)
    try:
        samples = read_samples(arguments.trace)
    except (OSError, ValueError) as error:
        print(f"ks_model.control: {error}", file=sys.stderr)
        return 1
    trace(samples, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
