"""Sequencer reference model"""

PERIOD_CLOCKS = 128


class Sequencer:
    """INJ and STROBE as the architecture gives them, one CLK edge at a time.

    While TEST is high, the rising CLK edges are counted from TEST's rise. STROBE is high for the
    last clock before each toggle, from rising edge 127 to rising edge 128 of every 128. STROBE falls
    on rising edge 128, which ends phi1, and INJ toggles on the falling edge after it. TEST low or
    the power-on reset clears everything at once.
    """

    def __init__(self):
        self.test = False
        self.por = True
        self.clear()

    def clear(self):
        self.rising_edges = 0
        self.inj = 0
        self.strobe = 0

    @property
    def active(self):
        return self.test and self.por

    def set_test(self, level):
        self.test = bool(level)
        if not self.active:
            self.clear()

    def set_power_on_reset(self, asserted):
        self.por = not asserted
        if not self.active:
            self.clear()

    def rising(self):
        if not self.active:
            return
        self.rising_edges += 1
        phase = self.rising_edges % PERIOD_CLOCKS
        self.strobe = int(phase == PERIOD_CLOCKS - 1)

    def falling(self):
        if not self.active:
            return
        # One falling edge lies between two rising ones, so this toggles once
        if self.rising_edges > 0 and self.rising_edges % PERIOD_CLOCKS == 0:
            self.inj ^= 1

    @property
    def outputs(self):
        return self.inj, self.strobe
