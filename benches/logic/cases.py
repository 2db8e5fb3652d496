from dataclasses import dataclass, field

import numpy as np

from bpsdm.calibration import BALANCE_MID, TRIM_MID, Circuit

TRIM_STEP = Circuit().trim_step
BALANCE_STEP = Circuit().balance_step


@dataclass
class Case:
    name: str
    circuit: Circuit = field(default_factory=Circuit)
    warm: int = 0
    stored_trim: int = 0
    stored_balance: int = 0
    reset_at: int = 0
    reset_state: str = ""
    test_sel: tuple = ()


# untrimmed notches whose best codes are trim and balance, which may fall between codes
def placed(trim, balance, **kwargs):
    notch2 = -TRIM_STEP * (trim - TRIM_MID)
    notch1 = notch2 - BALANCE_STEP * (balance - BALANCE_MID)
    return Circuit(notch1=notch1, notch2=notch2, **kwargs)


def product_cases():
    cases = []

    # shared trim on every code and every tie, notches equal
    for k in range(32):
        cases.append(Case(f"trim_code_{k}", placed(k, BALANCE_MID, seed=100 + k)))
    for k in range(31):
        cases.append(Case(f"trim_tie_{k}_{k + 1}", placed(k + 0.5, BALANCE_MID, seed=200 + k)))

    # balance on every code and every tie, notch 1 above and below notch 2
    for trim in (4, 16, 27):
        for b in range(16):
            cases.append(Case(f"balance_code_{b}_trim_{trim}", placed(trim, b, seed=300 + 16 * trim + b)))
    for b in range(15):
        cases.append(Case(f"balance_tie_{b}_{b + 1}", placed(16, b + 0.5, seed=900 + b)))

    # notches off the grid, fixed draws
    draws = np.random.default_rng(7)
    for i in range(24):
        trim = draws.uniform(-0.4, 31.4)
        balance = draws.uniform(-0.4, 15.4)
        cases.append(Case(f"off_grid_{i}", placed(trim, balance, seed=1000 + i)))

    # worst untrimmed comparator offset in both signs, and a sweep across the trim range
    for sign in (1, -1):
        for trim, balance in ((3, 2), (16, 8), (28, 13)):
            cases.append(Case(f"comparator_{sign:+d}ua_trim_{trim}_balance_{balance}",
                              placed(trim, balance, comparator_offset_ua=sign * 1.0, seed=1100 + trim)))
    for i in range(21):
        offset = -1.0 + 0.1 * i
        cases.append(Case(f"comparator_sweep_{offset:+.1f}ua",
                          placed(16, 8, comparator_offset_ua=offset, seed=1200 + i)))

    # decisions 0.06 % of notch from a tie, against the dead zone of the trimmed offset
    near = 0.0006 / TRIM_STEP
    for sign in (1, -1):
        for offset in (1.0, -1.0):
            tag = f"{'above' if sign > 0 else 'below'}_{offset:+.0f}ua"
            cases.append(Case(f"near_tie_trim_{tag}",
                              placed(16.5 + sign * near, 8, comparator_offset_ua=offset, seed=1300)))
            cases.append(Case(f"near_tie_balance_{tag}",
                              placed(16, 8.5 + sign * near, comparator_offset_ua=offset, seed=1301)))

    # offset released with each resonator, on codes and near ties
    for c1, c2 in ((0.5, 0.0), (-0.5, 0.0), (0.0, 0.5), (0.0, -0.5), (0.5, 0.5), (-0.5, -0.5)):
        for trim, balance in ((5, 3), (16, 8), (26, 12)):
            cases.append(Case(f"release_{c1:+.1f}_{c2:+.1f}ua_trim_{trim}_balance_{balance}",
                              placed(trim, balance, release1_ua=c1, release2_ua=c2, seed=1400 + trim)))
        for sign in (1, -1):
            cases.append(Case(f"release_{c1:+.1f}_{c2:+.1f}ua_near_tie_{'above' if sign > 0 else 'below'}",
                              placed(16.5 + sign * near, 8.5 + sign * near,
                                     release1_ua=c1, release2_ua=c2, seed=1500)))

    # lossless resonators
    for trim, balance in ((0, 0), (16, 8), (31, 15), (9.5, 4.5)):
        cases.append(Case(f"lossless_trim_{trim}_balance_{balance}",
                          placed(trim, balance, radius=1.0, seed=1600)))

    # warm start
    for trim, balance in ((0, 0), (31, 15), (16, 8), (5, 11), (21, 2)):
        cases.append(Case(f"warm_{trim}_{balance}", placed(16, 8), warm=1, stored_trim=trim,
                          stored_balance=balance))

    # reset asserted in every state, counted in clock edges after release
    for name, state, edge in (("offset", "OFFSET", 10), ("trim_clear", "TRIM", 17),
                              ("trim_kick", "TRIM", 18), ("trim_read", "TRIM", 64),
                              ("balance_kick", "BALANCE", 158), ("balance_read", "BALANCE", 250),
                              ("settle", "SETTLE", 253), ("idle", "IDLE", 256), ("test", "TEST", 264)):
        cases.append(Case(f"reset_in_{name}", placed(12, 5, seed=1700), reset_at=edge, reset_state=state,
                          test_sel=(1,)))
    cases.append(Case("reset_in_warm_settle", placed(16, 8), warm=1, stored_trim=7, stored_balance=9,
                      reset_at=2, reset_state="SETTLE"))

    # test mode after calibration
    cases.append(Case("test_mode", placed(20, 6, seed=1800), test_sel=(0, 1)))
    return cases


# the comparator's polarity reversed and one more cycle before it, with every parameter turned to suit
VARIANT = dict(comparator_inverted=False, comparator_delay=1)
VARIANT_PARAMETERS = dict(OFFSET_SIGN=1, TRIM_PARITY=1, TRIM_SIGN=0, BALANCE_PARITY=1, BALANCE_SIGN=0)


def variant_cases():
    cases = []
    for trim, balance in ((0, 15), (7, 3), (16, 8), (24.5, 10), (31, 0)):
        cases.append(Case(f"variant_trim_{trim}_balance_{balance}",
                          placed(trim, balance, comparator_offset_ua=0.6, seed=1900, **VARIANT)))
    cases.append(Case("variant_comparator_-1ua",
                      placed(16, 8, comparator_offset_ua=-1.0, seed=1901, **VARIANT)))
    return cases
