"""The logic's pump trim rule (icp_trim), for the benches that run the loop as the product would."""
import math

FREF = 125e6
ICP_BASE = 10e-6        # pump current at code 0
ICP_STEP = 4e-6         # a code
CODES = 32
# Icp Kv / N of the plan's nominal loop (75 uA, 0.33 fvco a volt), the same at every M
TARGET = 75e-6 * 0.33 * FREF
# Kv counted between vlo and vhi, vmid -/+ 0.2 V
KV_SPAN = 0.4


def code(kv, n):
    """Pump code for an oscillator gain KV (Hz/V) counted at vlo and vhi, at divide ratio N."""
    if not (isinstance(kv, (int, float)) and math.isfinite(kv) and kv > 0):
        raise ValueError(f"trim: Kv must be a positive number of Hz/V, not {kv!r}")
    if n not in (16, 20, 24, 28):
        raise ValueError(f"trim: no divide ratio {n!r}")
    icp = TARGET * n / kv
    return min(CODES - 1, max(0, round((icp - ICP_BASE) / ICP_STEP)))


def kv_counted(f_lo, f_hi):
    """Kv (Hz/V) from the oscillator's frequencies (Hz) at vlo and vhi."""
    if not f_hi > f_lo > 0:
        raise ValueError(f"trim: frequencies {f_lo!r} at vlo and {f_hi!r} at vhi do not rise")
    return (f_hi - f_lo) / KV_SPAN
