class IqDetector:
    """Quadrature detector as the controller sees it, one decision per reference cycle.

    The error against the signed trim code c is error_deg - lsb_deg * c. In chop state s the
    comparator trips where the error equals thresholds_deg[s]. The averager is two equal first-order
    sections, each moving by settle_gain of its distance to its input every reference cycle, so a
    decision taken a few cycles after a code or chop change still follows the old input.
    """

    def __init__(self, error_deg, lsb_deg, thresholds_deg=(0.0, 0.0), settle_gain=0.5):
        if lsb_deg <= 0:
            raise ValueError("trim LSB must be positive")
        if not 0 < settle_gain <= 1:
            raise ValueError("settle gain must lie in (0, 1]")
        if len(thresholds_deg) != 2:
            raise ValueError("one threshold per chop state")
        self.error_deg = error_deg
        self.lsb_deg = lsb_deg
        self.thresholds_deg = tuple(thresholds_deg)
        self.settle_gain = settle_gain
        self.first = 0.0
        self.second = 0.0

    @staticmethod
    def code(trim_i, trim_q):
        if trim_i and trim_q:
            raise ValueError("trim_i and trim_q both nonzero")
        return trim_i - trim_q

    def error(self, code):
        return self.error_deg - self.lsb_deg * code

    def _input(self, code, chop):
        # the chop-high state complements clk_i, which turns the sign of the signal at the averager
        difference = self.error(code) - self.thresholds_deg[chop]
        return -difference if chop else difference

    def settled(self, code, chop):
        return self.error(code) > self.thresholds_deg[chop]

    def step(self, code, chop):
        """Advance one reference cycle and return iq_late."""
        gain = self.settle_gain
        self.first += gain * (self._input(code, chop) - self.first)
        self.second += gain * (self.first - self.second)
        late = self.second > 0
        return late != bool(chop)
