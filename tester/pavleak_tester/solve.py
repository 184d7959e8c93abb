import argparse
import math
import sys
from dataclasses import dataclass

M = 31                 # grounded cycles after each charging cycle
LEVEL = 1.2e-3         # test level, V
P_LOW = 0.99
P_HIGH = 0.99999
LINEAR_RANGE = 0.4     # OTA linear output range, differential, V
K_SATURATED = 1023
SCAN_POINTS = 4000


class SolveError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    p: float
    offset: float      # Vc - s, referred to the integrator output, V
    charged: float     # Y, V
    k_pos: int
    k_neg: int

    @property
    def input_offset(self):
        """Residual offset referred to the integrator input (Cs/Ci = 1), V."""
        return -self.offset * (1.0 - self.p)

    @property
    def swing(self):
        return self.charged + abs(self.offset)


# RUN EQUATIONS
def _power(p, k):
    return math.exp(k * math.log(p))


def _geometric(p, k):
    """(1 - p^k) / (1 - p), accurate for p close to 1."""
    q = 1.0 - p
    return -math.expm1(k * math.log1p(-q)) / q


def charged_level(p, level=LEVEL, m=M):
    """Y = C p^m / (1 - p^(m+1)), the state that phase I leaves."""
    return level * _power(p, m) / ((1.0 - p) * _geometric(p, m + 1))


def positive_end(p, k, level=LEVEL, m=M):
    """Vc - s that a positive run from +Y ending at index k implies."""
    return charged_level(p, level, m) * _power(p, k) - level * _geometric(p, k)


def negative_end(p, k, level=LEVEL, m=M):
    """Vc - s that a negative run from -Y ending at index k implies."""
    return -positive_end(p, k, level, m)


# ROOTS
def find_roots(function, low=P_LOW, high=P_HIGH, points=SCAN_POINTS):
    """Every sign change of function(p) on (low, high), each bisected to a root.

    The scan runs on a logarithmic grid of 1 - p, because the counts resolve the
    leak 1 - p in proportion to itself.
    """
    if not 0.0 < low < high < 1.0:
        raise SolveError(f"bad bracket ({low}, {high})")
    q_high = math.log(1.0 - low)
    q_low = math.log(1.0 - high)
    grid = [1.0 - math.exp(q_high + (q_low - q_high) * i / points) for i in range(points + 1)]
    values = [function(p) for p in grid]

    roots = []
    for i in range(points):
        a, b = grid[i], grid[i + 1]
        fa, fb = values[i], values[i + 1]
        if fa == 0.0:
            roots.append(a)
            continue
        if fa * fb > 0.0:
            continue
        for _ in range(200):
            middle = 0.5 * (a + b)
            fm = function(middle)
            if fm == 0.0 or b - a < 1e-15:
                break
            if fa * fm < 0.0:
                b, fb = middle, fm
            else:
                a, fa = middle, fm
        roots.append(0.5 * (a + b))
    return roots


def candidate_fits(k_pos, k_neg, level=LEVEL, m=M, low=P_LOW, high=P_HIGH):
    """Every root of the pair, with no refusal applied."""
    def mismatch(p):
        return positive_end(p, k_pos, level, m) - negative_end(p, k_neg, level, m)

    return [Fit(p=p, offset=positive_end(p, k_pos, level, m),
                charged=charged_level(p, level, m), k_pos=k_pos, k_neg=k_neg)
            for p in find_roots(mismatch, low, high)]


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SolveError(f"{name} must be a whole count, not {value!r}")
    if not 0 <= value <= K_SATURATED:
        raise SolveError(f"{name} = {value} is outside 0 to {K_SATURATED}")
    return value


# SOLVE
def solve(k_pos, k_neg, level=LEVEL, m=M, k_ovf=False, low=P_LOW, high=P_HIGH,
          limit=LINEAR_RANGE):
    """The fit of one pair of counts, or SolveError with the reason.

    On the plan's equations every pair of counts up to 1022 has at most one
    root on (0.5, 1 - 1e-8), so two roots point at a different level or m. If
    two are found, the one whose charged state stays inside the linear range is
    taken, and the pair is refused when none or more than one does.
    """
    k_pos = _count(k_pos, "k+")
    k_neg = _count(k_neg, "k-")
    if not level > 0.0:
        raise SolveError(f"test level must be positive, not {level}")
    if k_ovf or K_SATURATED in (k_pos, k_neg):
        raise SolveError(f"saturated count (k+ = {k_pos}, k- = {k_neg}, K_OVF = {int(k_ovf)})"
                         ": the run never crossed")

    fits = candidate_fits(k_pos, k_neg, level, m, low, high)
    if not fits:
        raise SolveError(f"no leak p in ({low}, {high}) fits k+ = {k_pos}, k- = {k_neg}")

    inside = [fit for fit in fits if fit.swing <= limit]
    if not inside:
        worst = min(fits, key=lambda fit: fit.swing)
        raise SolveError(f"k+ = {k_pos}, k- = {k_neg} fits p = {worst.p:.7f} only with a charged"
                         f" state of {worst.swing * 1e3:.0f} mV, beyond the"
                         f" {limit * 1e3:.0f} mV linear range")
    if len(inside) > 1:
        listed = ", ".join(f"{fit.p:.7f}" for fit in inside)
        raise SolveError(f"k+ = {k_pos}, k- = {k_neg} has several roots in range ({listed})")
    return inside[0]


def report(fit, stream=None):
    stream = stream or sys.stdout
    print(f"p = {fit.p:.7f}", file=stream)
    print(f"offset_mv = {fit.offset * 1e3:.4f}", file=stream)
    print(f"residual_offset_uv = {fit.input_offset * 1e6:.3f}", file=stream)
    print(f"charged_mv = {fit.charged * 1e3:.4f}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavleak_tester.solve", description="Fits the leak p and the residual offset to the counts of the two runs")
    parser.add_argument("k_pos", type=int, metavar="KP", help="count of the POL = 0 run")
    parser.add_argument("k_neg", type=int, metavar="KN", help="count of the POL = 1 run")
    parser.add_argument("--level", type=float, default=LEVEL, help="test level, V")
    parser.add_argument("--k-ovf", action="store_true", help="K_OVF was set in either run")
    args = parser.parse_args(argv)
    try:
        fit = solve(args.k_pos, args.k_neg, level=args.level, k_ovf=args.k_ovf)
    except SolveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(fit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
