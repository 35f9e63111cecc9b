"""I/Q phase error, trim tables and the controller's trim search for the quad bench."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from detector import IqDetector  # noqa: E402
from measure import increasing_edges  # noqa: E402

CODE_LIMIT = 63
TRIM_WAIT = 16
TRIM_VOTES = 8
SEARCH_STEPS = (32, 16, 8, 4, 2, 1, 1)

# an error this far from quadrature means a swapped phase or edge, not a skew
ERROR_LIMIT_DEG = 45.0


class QuadMeasureError(ValueError):
    pass


def edge_errors_deg(i_edges, q_edges, period):
    """Phase of each clk_q edge after the clk_i edge before it, less 90 degrees.

    Positive means clk_q is late. Edges of one direction are given for both phases.
    """
    i_edges = increasing_edges(i_edges, "clk_i", QuadMeasureError)
    q_edges = increasing_edges(q_edges, "clk_q", QuadMeasureError)
    if not period > 0:
        raise QuadMeasureError("period must be positive")
    if len(i_edges) == 0 or len(q_edges) == 0:
        raise QuadMeasureError("no clk_i or no clk_q edge")
    following = np.searchsorted(q_edges, i_edges, side="right")
    paired = following < len(q_edges)
    if not np.any(paired):
        raise QuadMeasureError("no clk_q edge follows a clk_i edge")
    delay = q_edges[following[paired]] - i_edges[paired]
    errors = delay / period * 360 - 90
    if np.any(np.abs(errors) > ERROR_LIMIT_DEG):
        worst = errors[np.argmax(np.abs(errors))]
        raise QuadMeasureError(f"clk_q follows clk_i by {worst + 90:.1f} degrees, not about 90")
    return errors


def quadrature_error_deg(i_rise, i_fall, q_rise, q_fall, period):
    """Mean of the rising-edge and the falling-edge errors, each averaged over its edges."""
    rising = edge_errors_deg(i_rise, q_rise, period)
    falling = edge_errors_deg(i_fall, q_fall, period)
    return float(0.5 * (rising.mean() + falling.mean()))


def window_edges(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges < stop)]


def window_error_deg(crossings, start, stop, least=3):
    """Error and period over one window, from the crossings of both clocks by direction.

    crossings maps (phase, direction), phase "i" or "q" and direction "rise" or "fall", to edge times.
    A clk_q edge may fall a quarter period past the window's end.
    """
    i_rise = window_edges(crossings[("i", "rise")], start, stop)
    i_fall = window_edges(crossings[("i", "fall")], start, stop)
    if min(len(i_rise), len(i_fall)) < max(least, 2):
        raise QuadMeasureError(f"{len(i_rise)} rising and {len(i_fall)} falling clk_i edges in the window "
                               f"from {start:.4e} s, {least} of each are needed")
    period = float(0.5 * (np.mean(np.diff(i_rise)) + np.mean(np.diff(i_fall))))
    i_rise = i_rise[i_rise < stop - 0.5 * period]
    i_fall = i_fall[i_fall < stop - 0.5 * period]
    late = stop + period
    q_rise = window_edges(crossings[("q", "rise")], start, late)
    q_fall = window_edges(crossings[("q", "fall")], start, late)
    return quadrature_error_deg(i_rise, i_fall, q_rise, q_fall, period), period


def check_table(codes, errors):
    """Codes in increasing order with their errors, which must fall as the code rises.

    A positive code loads clk_i, so clk_i is delayed and the error (clk_q late) falls.
    """
    codes = np.asarray(codes)
    errors = np.asarray(errors, dtype=float)
    if codes.ndim != 1 or codes.shape != errors.shape or len(codes) < 2:
        raise QuadMeasureError("one error is needed for each code, two codes at least")
    if not np.all(np.isfinite(errors)):
        raise QuadMeasureError("trim table holds an error that is not finite")
    if len(set(codes.tolist())) != len(codes) or np.any(np.abs(codes) > CODE_LIMIT):
        raise QuadMeasureError("trim codes must be distinct and within the bank")
    order = np.argsort(codes)
    codes, errors = codes[order], errors[order]
    if np.any(np.diff(errors) >= 0):
        rising = codes[1:][np.diff(errors) >= 0][0]
        raise QuadMeasureError(f"error does not fall with the trim code at code {rising}")
    return codes, errors


def consecutive_steps(codes, errors):
    """Error change between consecutive windows of a code-stepping run whose codes differ by one.

    Keyed by the lower code. Pairs measured next to each other in time leave out slow drift of the run.
    """
    if len(codes) != len(errors) or len(codes) < 2:
        raise QuadMeasureError("one error is needed for each code, two codes at least")
    if not np.all(np.isfinite(np.asarray(errors, dtype=float))):
        raise QuadMeasureError("a window's error is not finite")
    steps = {}
    for (code, error), (after, later) in zip(zip(codes, errors), zip(codes[1:], errors[1:])):
        if abs(after - code) == 1:
            steps[min(code, after)] = abs(later - error)
    if not steps:
        raise QuadMeasureError("no two consecutive windows hold adjacent codes")
    return steps


def bank_margin_deg(codes, errors, thresholds_deg):
    """Least distance, over both chop states, from each threshold to the error at the bank edge it lies towards.

    Each chop-state search ends where the error meets its threshold, so a negative margin means a
    search that ends at the edge of the bank.
    """
    codes, errors = check_table(codes, errors)
    if codes[0] != -CODE_LIMIT or codes[-1] != CODE_LIMIT:
        raise QuadMeasureError("the table must reach both ends of the bank")
    return float(min(min(threshold - errors[-1], errors[0] - threshold) for threshold in thresholds_deg))


class MeasuredDetector(IqDetector):
    """The detector model with the error interpolated in a measured table instead of a straight line."""

    def __init__(self, codes, errors, thresholds_deg, settle_gain=0.5):
        codes, errors = check_table(codes, errors)
        if codes[0] != -CODE_LIMIT or codes[-1] != CODE_LIMIT:
            raise QuadMeasureError("the table must reach both ends of the bank")
        lsb = (errors[0] - errors[-1]) / (codes[-1] - codes[0])
        super().__init__(float(np.interp(0, codes, errors)), lsb, thresholds_deg, settle_gain)
        self.codes = codes
        self.errors = errors

    def error(self, code):
        return float(np.interp(code, self.codes, self.errors))


def trim_search(detector):
    """The controller's search, one reference cycle a detector step, as rtl/qpll_ctrl.sv runs it.

    Each step holds its code for TRIM_WAIT + TRIM_VOTES cycles and counts the registered iq_late
    over the last TRIM_VOTES, which lag iq_late by one cycle. Returns the applied code and the
    final code of each chop state.
    """
    finals = []
    for chop in (0, 1):
        code = 0
        for increment in SEARCH_STEPS:
            late = [detector.step(code, chop) for _ in range(TRIM_WAIT + TRIM_VOTES)]
            votes = sum(late[TRIM_WAIT - 1:TRIM_WAIT + TRIM_VOTES - 1])
            code += increment if votes > TRIM_VOTES // 2 else -increment
            code = max(-CODE_LIMIT, min(CODE_LIMIT, code))
        finals.append(code)
    return (finals[0] + finals[1]) >> 1, finals


def trim_bits(code):
    """trim_i and trim_q of a signed code, as the controller drives them."""
    if not -CODE_LIMIT <= code <= CODE_LIMIT or int(code) != code:
        raise QuadMeasureError(f"trim code {code} is outside the bank")
    return (int(code), 0) if code > 0 else (0, int(-code))


def threshold_result(log, chop):
    """The skew reached by the detector deck's search in one chop state, with its decisions."""
    found = re.findall(rf"^threshold chop{chop} = (\S+)\s*$", log, re.M)
    decisions = re.findall(rf"^decision chop{chop} skew (\S+) late (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise QuadMeasureError(f"the detector deck printed {len(found)} thresholds for chop state {chop}")
    try:
        value = float(found[0])
        decisions = [(float(skew), float(late)) for skew, late in decisions]
    except ValueError:
        raise QuadMeasureError(f"the detector deck printed a threshold or decision that is not a number") from None
    if not np.isfinite(value) or not decisions:
        raise QuadMeasureError(f"no usable search in chop state {chop}")
    return value, decisions


def jump_codes(detector, chop=1):
    """Start and landing codes of the largest jump whose settled decision differs from the stale one.

    Right after a change of chop state the averager still holds the old state's signal, which reads
    as not late when the start code's error lies above the old threshold, and late when below. The
    landing code is the neighbour of the threshold crossing on the side that reads the other way.
    """
    threshold = detector.thresholds_deg[chop]
    beyond = [code for code in range(-CODE_LIMIT, CODE_LIMIT + 1) if detector.error(code) < threshold]
    if not beyond or beyond[0] == -CODE_LIMIT:
        raise QuadMeasureError(f"the threshold of chop state {chop} lies outside the bank")
    above, below = beyond[0] - 1, beyond[0]
    if above + CODE_LIMIT >= CODE_LIMIT - below:
        return -CODE_LIMIT, above
    return CODE_LIMIT, below


def settled_from(sequence, settled):
    """First cycle from which every decision of the sequence equals the settled one, or None."""
    sequence = list(sequence)
    wrong = [cycle for cycle, late in enumerate(sequence) if late != settled]
    if not wrong:
        return 0
    return None if wrong[-1] == len(sequence) - 1 else wrong[-1] + 1


def decisions(t, late, edges, delay, vdd):
    """iq_late read a delay after each reference edge, as 0 or 1; a level between the rails fails."""
    t = np.asarray(t, dtype=float)
    levels = np.interp(np.asarray(edges, dtype=float) + delay, t, np.asarray(late, dtype=float))
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise QuadMeasureError("iq_late is not at a rail when it is read")
    if len(edges) == 0 or edges[-1] + delay > t[-1]:
        raise QuadMeasureError("a decision is read after the end of the run")
    return (levels > 0.5 * vdd).astype(int)
