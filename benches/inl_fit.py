#!/usr/bin/env python3
"""inl_fit: integral nonlinearity from the inl bench's points (specification, Definitions: INL).

Reads `charge_fc amplitude_v` lines (the nine charges 2 fC to 1 pC, in that order), fits the
least-squares straight line A = a + b Q, and prints `fs_mv` (A at 1 pC, the full scale) and
`inl_pct` (the largest absolute residual in % of full scale). Exits non-zero, printing no
figure, when the file is missing or does not hold exactly the nine charges, or when the
amplitudes are not those of a working channel (review of release 0.1, R2: nine equal
amplitudes gave 1.8e-14 %): they must rise strictly with the charge, and A(1 pC)/A(10 fC)
must lie within 10 % of 100 (a channel within the row's 1 % of full scale is far inside).
"""
import sys

CHARGES = [2, 5, 10, 20, 50, 100, 200, 500, 1000]
RATIO_TOL = 0.10    # A(1 pC)/A(10 fC) against 100


def main(path):
    try:
        lines = [l.split() for l in open(path) if l.strip() and not l.startswith("#")]
    except OSError as e:
        sys.exit(f"inl_fit: {e}")
    try:
        pts = [(float(q), float(a)) for q, a in lines]
    except ValueError:
        sys.exit(f"inl_fit: {path}: a line is not 'charge amplitude'")
    if [q for q, _ in pts] != [float(c) for c in CHARGES]:
        sys.exit(f"inl_fit: {path}: expected the charges {CHARGES} fC, got {[q for q, _ in pts]}")
    amps = [a for _, a in pts]
    if any(b <= a for a, b in zip(amps, amps[1:])):
        sys.exit(f"inl_fit: {path}: the amplitudes do not rise with the charge: {amps}")
    a10 = dict(pts)[10.0]
    ratio = pts[-1][1] / a10 if a10 > 0 else float("inf")
    if abs(ratio / 100.0 - 1) > RATIO_TOL:
        sys.exit(f"inl_fit: {path}: A(1 pC)/A(10 fC) = {ratio:.4g}, not within "
                 f"{RATIO_TOL:.0%} of 100")
    n = len(pts)
    sx = sum(q for q, _ in pts)
    sy = sum(a for _, a in pts)
    sxx = sum(q * q for q, _ in pts)
    sxy = sum(q * a for q, a in pts)
    b = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    a0 = (sy - b * sx) / n
    fs = pts[-1][1]
    if fs <= 0:
        sys.exit("inl_fit: the full-scale amplitude is not positive")
    inl = max(abs(a - (a0 + b * q)) for q, a in pts) / fs * 100.0
    print(f"fs_mv = {fs * 1e3:.6g}")
    print(f"inl_pct = {inl:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: inl_fit.py POINTS")
    main(sys.argv[1])
