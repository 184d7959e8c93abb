from dataclasses import dataclass, field

BITS = 9
MID_CODE = 256


class RunRejected(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    k: int
    k_ovf: bool
    first: int
    done: bool


@dataclass
class TrimResult:
    code: int
    search_code: int                              # last code of the bit search
    figures: dict = field(default_factory=dict)   # code -> compared figure


# RUN CHECKS
def expected_first(pol):
    if pol not in (0, 1):
        raise ValueError(f"POL must be 0 or 1, not {pol!r}")
    return 1 - pol


def dout_sign(dout):
    """+1 for DOUT = 1 (integrator above the comparator threshold), -1 for 0."""
    if dout not in (0, 1) or isinstance(dout, float):
        raise ValueError(f"DOUT must be 0 or 1, not {dout!r}")
    return 1 if dout else -1


def checked_count(run, pol):
    """K of a finished run, or RunRejected when the run can't be used."""
    if not run.done:
        raise RunRejected(f"POL = {pol} run did not reach DONE")
    if run.first != expected_first(pol):
        raise RunRejected(f"POL = {pol} run started with bit {run.first}, expected "
                          f"{expected_first(pol)}: the charged state has the wrong sign")
    if run.k_ovf:
        raise RunRejected(f"POL = {pol} run saturated (K_OVF)")
    return run.k


def count_pair(run, code):
    """(k+, k-) at one trim code; run(code, pol) returns a Run."""
    return checked_count(run(code, 0), 0), checked_count(run(code, 1), 1)


def count_mismatch(run):
    """A compare callable giving k+ - k- at a code."""
    def mismatch(code):
        k_pos, k_neg = count_pair(run, code)
        return k_pos - k_neg
    return mismatch


# SEARCH
def trim_search(measure, compare=None, bits=BITS, rising=True):
    """Trim code that nulls the offset.

    measure(code) returns the sign of the residual offset at that code (from
    dout_sign, or an offset in volts). rising says whether the residual grows
    with the code. Bits are set from the MSB down, which ends on the last code
    before the residual changes sign. That code and its neighbour across zero
    are then compared by abs(compare(code)) (|k+ - k-| from count_mismatch, or
    the offset itself when compare is None), and the smaller one is kept.
    """
    if compare is None:
        compare = measure
    size = 1 << bits

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        residual = measure(trial)
        if residual is None:
            raise ValueError(f"no measurement at code {trial}")
        below = residual < 0 if rising else residual >= 0
        if below:
            code = trial

    result = TrimResult(code=code, search_code=code)
    result.figures[code] = compare(code)
    neighbour = code + 1
    if neighbour < size:
        result.figures[neighbour] = compare(neighbour)
        if abs(result.figures[neighbour]) < abs(result.figures[code]):
            result.code = neighbour
    return result
