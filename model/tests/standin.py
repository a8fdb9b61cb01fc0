from ks_model.tables import segment_code

U_RESET = 48
X_TOP = 256


# ramp, two searches, tracking and standby re-search with the RTL's synchroniser
# latency, without refinement or registers
class Controller:
    def __init__(self, u_reset=U_RESET, mode_preset=False, preset_l=0, preset_u=U_RESET):
        self.u_reset = u_reset
        self.mode_preset = mode_preset
        self.preset_l = preset_l
        self.preset_u = preset_u
        self.reset()

    def reset(self):
        self.reset_edges = 2
        self.meta = 0
        self.standby_pipe = [1, 1]
        self.c, self.x, self.u = 0, 0, self.u_reset
        self.state = "hold"
        self.locked = self.cal_fail = self.lock_lost = self.calibrated = False
        self.slave_hold = False
        self.latch_open = True
        self.tracked = False
        self.phase = 0
        self.decision = None

    @property
    def tracking(self):
        return self.state == "track"

    def segment_code(self):
        return segment_code(self.c, self.x)

    def write(self, addr, data):
        raise NotImplementedError

    def read(self, addr):
        raise NotImplementedError

    def clock(self, pd_late, standby=0):
        if self.reset_edges:
            self.reset_edges -= 1
            return
        # the second flop takes the first on the falling edge, so this edge reads the last one's sample
        late = self.meta
        self.meta = int(pd_late)
        standby_now = self.standby_pipe[1]
        self.standby_pipe = [int(standby), self.standby_pipe[0]]
        self.decision = None
        if standby_now:
            if self.state != "hold":
                self.tracked = self.state == "track"
            self.state = "hold"
            self.locked = False
            self.phase = 0
            return
        getattr(self, "step_" + self.state)(late)
        self.latch_open = self.state != "track"

    def decide(self, late):
        self.phase ^= 1
        if self.phase:
            return None
        self.decision = late
        return late

    def step_hold(self, late):
        self.lock_lost = False
        if self.mode_preset:
            self.u = self.preset_u
            self.c = min(self.preset_l // self.u, 15)
            self.x = min(self.preset_l - self.c * self.u, X_TOP)
            self.start_track()
        elif self.calibrated and self.tracked:
            self.base = self.c * self.u + self.x
            self.mask, self.result = 16, 0
            self.set_linear(self.base)
            self.state = "research"
        else:
            self.start_full()

    def start_full(self):
        self.state = "ramp"
        self.c = self.x = 0
        self.u = self.u_reset
        self.seen_low = False
        self.calibrated = self.cal_fail = False

    def start_track(self):
        self.state = "track"
        self.window = 0
        self.tally = 0
        self.history = []
        self.run = (0, 0)
        self.locked = False

    def set_linear(self, linear):
        linear = max(0, min(linear, 15 * self.u + X_TOP))
        self.c = min(linear // self.u, 15)
        self.x = linear - self.c * self.u

    def step_ramp(self, late):
        if self.decide(late) is None:
            return
        if late and self.seen_low:
            self.c1 = self.c
            self.c -= 1
            self.start_search("search1", 64, 128)
        elif self.c == 15:
            self.c1 = 16
            self.start_search("search1", 128, 256)
        else:
            self.c += 1
            self.seen_low = self.seen_low or not late

    def start_search(self, state, mask, full):
        self.state = state
        self.mask, self.result, self.full = mask, 0, full
        self.x = mask

    def search(self, late):
        value = self.result if late else self.result | self.mask
        if self.mask > 1:
            self.result = value
            self.mask >>= 1
            self.x = value | self.mask
            return None
        return value

    def step_search1(self, late):
        if self.decide(late) is None:
            return
        value = self.search(late)
        if value is None:
            return
        self.x1 = value
        if value == self.full - 1 or (self.c1 < 16 and self.c1 < 2):
            self.cal_fail = True
            self.x = value
            self.start_track()
        else:
            self.c -= 1
            self.start_search("search2", self.full // 2, self.full)

    def step_search2(self, late):
        if self.decide(late) is None:
            return
        value = self.search(late)
        if value is None:
            return
        if 0 < value < self.full - 1 and value > self.x1:
            self.u = value - self.x1
            self.calibrated = True
        else:
            self.cal_fail = True
        self.c += 1
        self.set_linear(self.c * self.u + self.x1)
        self.start_track()

    def step_track(self, late):
        self.window = (self.window + 1) % 4
        if self.window == 1:
            return
        self.tally += late
        if self.window != 0:
            return
        vote = self.tally >= 2
        self.decision = int(vote)
        self.tally = 0
        linear = self.c * self.u + self.x + (-1 if vote else 1)
        at_limit = linear < 0 or linear > 15 * self.u + X_TOP
        if not at_limit:
            self.set_linear(linear)
        self.history = (self.history + [-1 if vote else 1])[-4:]
        direction, count = self.run
        self.run = (self.history[-1], count + 1 if direction == self.history[-1] else 1)
        if at_limit or self.run[1] >= 16:
            self.lock_lost = True
            self.locked = False
        elif len(self.history) == 4 and sum(self.history) == 0:
            self.locked = True

    def step_research(self, late):
        if self.decide(late) is None:
            return
        value = self.result if late else self.result | self.mask
        if self.mask > 1:
            self.result = value
            self.mask >>= 1
            self.set_linear(self.base + 2 * (value | self.mask) - 32)
        elif value in (0, 31):
            self.start_full()
        else:
            self.set_linear(self.base + 2 * value - 32)
            self.start_track()
