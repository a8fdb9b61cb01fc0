# Stand-in for ks_model.control.Controller in the line analysis tests: the ramp, the
# two searches and U = x2 - x1, one decision a clock on the code of the last clock.


class Controller:
    def __init__(self, u_reset=48):
        self.u_reset = u_reset
        self.reset()

    def reset(self):
        self.c, self.x, self.u = 0, 0, self.u_reset
        self.calibrated = self.cal_fail = False
        self.state = "ramp"
        self.seen_low = False
        self.c1 = self.x1 = None

    def _start_search(self, coarse, wide):
        self.c = coarse
        self.mask = 0x80 if wide else 0x40
        self.top = 0xFF if wide else 0x7F
        self.result = 0
        self.x = self.mask

    def clock(self, pd_late, standby=0):
        if self.state == "ramp":
            if pd_late and self.seen_low:
                self.c1 = self.c
                self.wide = False
                self.state = "search1"
                self._start_search(self.c - 1, False)
            elif self.c == 15:
                self.c1 = 16
                self.wide = True
                self.state = "search1"
                self._start_search(15, True)
            else:
                self.seen_low = self.seen_low or not pd_late
                self.c += 1
            return
        if self.state in ("search1", "search2"):
            found = self.result if pd_late else self.result | self.mask
            if self.mask > 1:
                self.result = found
                self.mask >>= 1
                self.x = found | self.mask
                return
            if self.state == "search1":
                self.x1 = found
                if found == self.top or (not self.wide and self.c1 < 2):
                    self.cal_fail = True
                    self.state = "track"
                    return
                self.state = "search2"
                self._start_search(self.c - 1, self.wide)
                return
            if 0 < found < self.top and found > self.x1:
                self.u = found - self.x1
                self.calibrated = True
            else:
                self.cal_fail = True
            self.state = "track"

    def segment_code(self):
        x = self.x
        if x >= 256:
            return self.c, 7, 16, 0
        return self.c, x // 32, (x % 32) // 2, x % 2
