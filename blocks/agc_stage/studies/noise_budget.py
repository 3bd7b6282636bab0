"""Input-referred noise at maximum gain, scaled from the plan's budget to other R_e and I_q."""

import math

Q = 1.602e-19
FOUR_KT = 1.98e-20  # J, at 85 C

# the plan's point: R_e = 200 ohm, I_q = 600 uA, Gm = 2.9 mS
PLAN_RE = 200.0
PLAN_GM = 2.9e-3
PAIR = 3.5e-18  # 2 * 4kT gamma / gm
DIRECT = 1.2e-17  # at the plan's Gm, scales as 1 / Gm^2
LOADS = 1e-18  # at the plan's Gm, scales as 1 / Gm^2
INVERSE_GM = 1 / PLAN_GM - PLAN_RE


def budget(r_e, i_q):
    gm = 1 / (r_e + INVERSE_GM)
    scale = (PLAN_GM / gm) ** 2
    terms = {
        "degeneration": FOUR_KT * 2 * r_e,
        "pair": PAIR,
        "split tails": 2 * 2 * Q * i_q * r_e**2,
        "direct path": DIRECT * scale,
        "loads and sense": LOADS * scale,
    }
    return terms, math.sqrt(sum(terms.values())) * 1e9


if __name__ == "__main__":
    for r_e, i_q in ((200, 600e-6), (360, 600e-6), (360 * 1.15, 600e-6)):
        terms, total = budget(r_e, i_q)
        listed = ", ".join(f"{name} {value:.2e}" for name, value in terms.items())
        print(f"R_e {r_e:.0f} ohm, I_q {i_q * 1e6:.0f} uA: {listed}; total {total:.1f} nV/rtHz")
