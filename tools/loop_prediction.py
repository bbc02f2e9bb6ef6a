#!/usr/bin/env python3
# Loop poles and phase margin from the design equations

import math

BETA = 2 / 3
K = 2
CM = 5e-12
RZ = 15e3
COUT = 200e-12 + CM
CG = 0.35e-12
N = 1.3
UT = 0.0257
KP = 30e-6
PASS_W_OVER_L = 500
SENSE = 1 / 50
TAIL_RATIO = 1 / 8
TAIL_FIXED = 0.29e-6
TAIL_REST = 0.23e-6
DIVIDER = 20e-6
MINIMUM_LOAD = 15.6e-6


def pass_gm(current):
    """EKV interpolation between weak and strong inversion."""
    specific = 2 * N * KP * PASS_W_OVER_L * UT ** 2
    inversion = current / specific
    return current / (N * UT) * 2 / (1 + math.sqrt(1 + 4 * inversion))


def predict(load):
    pass_current = load + DIVIDER + MINIMUM_LOAD
    tail = TAIL_FIXED + TAIL_REST + pass_current * SENSE * TAIL_RATIO
    gm1 = tail / (2 * N * UT)
    gm_p = pass_gm(pass_current)
    unity = BETA * K * gm1 / (2 * math.pi * CM)
    p2 = gm_p / (2 * math.pi * COUT * (1 + CG / CM))
    zero = 1 / (2 * math.pi * CM * (RZ - 1 / gm_p))
    p3 = 1 / (2 * math.pi * RZ * CG)
    margin = 90 - math.degrees(math.atan(unity / p2)) - math.degrees(math.atan(unity / p3)) \
        + math.degrees(math.atan(unity / zero))
    return tail, gm_p, unity, p2, zero, p3, margin


def main():
    print("load     tail_uA  gm_p_mS  fu_kHz    p2_kHz   z_MHz  p3_MHz  pm_deg")
    for load in (10e-6, 200e-6, 2e-3):
        tail, gm_p, unity, p2, zero, p3, margin = predict(load)
        print(f"{load * 1e6:6.0f}u  {tail * 1e6:7.2f}  {gm_p * 1e3:7.2f}  {unity / 1e3:7.0f}  {p2 / 1e3:8.0f}"
              f"  {zero / 1e6:6.2f}  {p3 / 1e6:6.1f}  {margin:6.1f}")


if __name__ == "__main__":
    main()
