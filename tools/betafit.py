#!/usr/bin/env python3
"""Fit npn13G2 beta(T) from kit runs and size the curvature mirrors of cells/curv.spice."""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import curve_fit

T0 = 300.15
T_LOW = -40.0
T_HIGH = 125.0
COLUMNS = ("temp-sweep", "beta_flat", "beta_ptat")


class FitError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})")
    if not lines:
        raise FitError(f"{path}: empty file")

    header = lines[0].split()
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise FitError(f"{path} line 1: header lacks {', '.join(missing)}")
    index = [header.index(name) for name in COLUMNS]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise FitError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(fields[i]) for i in index]
        except ValueError:
            raise FitError(f"{path} line {number}: not a number: {line.strip()!r}")
        if not all(math.isfinite(v) for v in values) or min(values[1:]) <= 0:
            raise FitError(f"{path} line {number}: beta must be finite and positive")
        rows.append(values)

    if len(rows) < 5:
        raise FitError(f"{path}: only {len(rows)} data rows")
    data = np.array(rows)
    temp = data[:, 0]
    if np.any(np.diff(temp) <= 0):
        raise FitError(f"{path}: temperatures do not rise monotonically")
    if temp[0] > T_LOW + 1e-6 or temp[-1] < T_HIGH - 1e-6:
        raise FitError(f"{path}: sweep covers {temp[0]:g} to {temp[-1]:g} C, "
                       f"needs {T_LOW:g} to {T_HIGH:g} C")
    return temp, data[:, 1], data[:, 2]


# ln beta = ln b0 + a ln x + e (1/x - 1), with x = T/T0.
# VBIC gives IS and IBEI each a power of T times an Arrhenius factor, and TNF bends
# the ratio further, so a power law alone misses by 7% and this form by 0.3%.
def log_beta(x, log_b0, a, e):
    return log_b0 + a * np.log(x) + e * (1.0 / x - 1.0)


class BetaFit:
    def __init__(self, temp, beta):
        x = (temp + 273.15) / T0
        start = [math.log(np.interp(T0 - 273.15, temp, beta)), 0.0, 0.0]
        params, cov = curve_fit(log_beta, x, np.log(beta), p0=start)
        self.log_b0, self.a, self.e = params
        self.sigma = np.sqrt(np.diag(cov))
        self.max_error = float(np.max(np.abs(np.exp(log_beta(x, *params)) / beta - 1)))

    @property
    def beta0(self):
        return math.exp(self.log_b0)

    # g = 1/beta and its first two x-derivatives at x
    def inverse(self, x):
        g = np.exp(-log_beta(x, self.log_b0, self.a, self.e))
        h1 = -self.a / x + self.e / x**2
        h2 = self.a / x**2 - 2 * self.e / x**3
        return g, g * h1, g * (h1**2 + h2)


def design(fits, args):
    flat, ptat = fits
    gc, gc1, gc2 = ptat.inverse(1.0)
    gd, gd1, gd2 = flat.inverse(1.0)
    ip, iz = args.ip, args.iz

    # zero slope of k ip x gc(x) - r iz gd(x) at x = 1
    r = args.k * ip * (gc + gc1) / (iz * gd1)

    # curvature per unit M, then M for the wanted share of the core's bow
    f2 = args.k * ip * (2 * gc1 + gc2) - r * iz * gd2
    m = args.share * abs(args.d2v) * T0**2 / (args.r0 * f2)
    return r, m


def term(fits, args, r, m, temp_c):
    flat, ptat = fits
    x = (temp_c + 273.15) / T0
    gc, gc1, _ = ptat.inverse(x)
    gd, gd1, _ = flat.inverse(x)
    ix = m * (args.k * args.ip * x * gc - r * args.iz * gd)
    slope = m * (args.k * args.ip * (gc + x * gc1) - r * args.iz * gd1) / T0
    return args.r0 * ix, args.r0 * slope


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typ", required=True, help="table of the hbt_typ run")
    parser.add_argument("--wcs", help="table of the hbt_wcs run")
    parser.add_argument("--bcs", help="table of the hbt_bcs run")
    parser.add_argument("--r0", type=float, default=149.6e3, help="R0 at 27 C, Ohm")
    parser.add_argument("--ip", type=float, default=250e-9, help="I_P at 27 C, A")
    parser.add_argument("--iz", type=float, default=250e-9, help="I_Z, A")
    parser.add_argument("--k", type=float, default=2, help="I_P units into Qc")
    parser.add_argument("--j", type=float, default=2, help="I_Z units into Qd")
    parser.add_argument("--d2v", type=float, default=-4.46e-7,
                        help="d2 V_REF/dT2 of the core without curv at 27 C, V/K2")
    parser.add_argument("--share", type=float, default=0.5,
                        help="share of the core's curvature to cancel")
    args = parser.parse_args(argv)

    corners = [(name, path) for name, path in
               (("typ", args.typ), ("wcs", args.wcs), ("bcs", args.bcs)) if path]
    try:
        fits = {}
        for name, path in corners:
            temp, beta_flat, beta_ptat = read_table(path)
            fits[name] = (BetaFit(temp, beta_flat), BetaFit(temp, beta_ptat))
    except FitError as error:
        print(f"betafit: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"betafit: fit failed: {error}", file=sys.stderr)
        return 2

    print("fit: beta = b0 (T/T0)^a exp(e (T0/T - 1)), T0 = 300.15 K")
    print(f"{'corner':6} {'feed':4} {'b0':>8} {'a':>7} {'e':>7} {'n27':>6} {'max err':>8}")
    for name, _ in corners:
        for feed, fit in zip(("flat", "ptat"), fits[name]):
            print(f"{name:6} {feed:4} {fit.beta0:8.1f} {fit.a:7.4f} {fit.e:7.4f} "
                  f"{fit.e - fit.a:6.3f} {100 * fit.max_error:7.2f}%")

    print()
    print(f"inputs: R0 {args.r0 / 1e3:.1f} kOhm, k {args.k:g}, j {args.j:g}, "
          f"I_P {args.ip * 1e9:g} nA, I_Z {args.iz * 1e9:g} nA, "
          f"d2V/dT2 {args.d2v:.3e} V/K2, share {args.share:g}")
    print(f"{'corner':6} {'k M':>8} {'r':>7} {'M':>7} {'r M/j':>7}")
    for name, _ in corners:
        r, m = design(fits[name], args)
        print(f"{name:6} {args.k * m:8.2f} {r:7.4f} {m:7.2f} {r * m / args.j:7.2f}")

    r, m = design(fits["typ"], args)
    print()
    print(f"with the typ ratios (sink gain M = {m:.2f}, source gain r M/j = {r * m / args.j:.2f}):")
    print(f"{'corner':6} {'R0 Ix 27C':>10} {'move':>8} {'slope 27C':>10} {'R0 Ix -40C':>10} {'R0 Ix 125C':>10}")
    dc_typ = term(fits["typ"], args, r, m, 27.0)[0]
    for name, _ in corners:
        dc, slope = term(fits[name], args, r, m, 27.0)
        cold = term(fits[name], args, r, m, T_LOW)[0]
        hot = term(fits[name], args, r, m, T_HIGH)[0]
        print(f"{name:6} {dc * 1e3:8.3f}mV {(dc - dc_typ) * 1e3:6.3f}mV {slope * 1e6:7.3f}uV/K "
              f"{cold * 1e3:8.3f}mV {hot * 1e3:8.3f}mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
