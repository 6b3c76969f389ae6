# ==========================================================================
# pushing.py   core pushing and the supply's share of phase noise
# ==========================================================================
"""Command bench pushing, outside CI (make pushing).

    python3 -m ortank.pushing

At $SIGNOFF_CODE it runs benches/vddc_noise.sp for VDDC's closed-loop noise
and its operating level, then two warm transients of the whole macro with
VDDC forced STEP below and above that level. Their frequencies give the
pushing K, and the supply's phase noise is L(fm) = K^2 Sv / (2 fm^2). Any
failed simulation or measurement exits non-zero.
"""

from __future__ import annotations

import concurrent.futures
import math
import os
import re
import sys

from ortank import benchpost, measure, pnbench, vddcnoise

ROOT = pnbench.ROOT

STEP = 20e-3          # VDDC forced this far either side of its level
TSTEP = 2e-12         # fixed, as the other frequency benches
STOP = 10e-9
CYCLES = 20


# --------------------------------------------------------------------------
# arithmetic


def pushing(levels, frequencies):
    """df/dVDDC in Hz/V from two (VDDC, frequency) points in either order."""
    (v1, v2), (f1, f2) = levels, frequencies
    v1, v2 = measure._number(v1, "VDDC"), measure._number(v2, "VDDC")
    f1, f2 = measure._number(f1, "frequency"), measure._number(f2, "frequency")
    if v1 == v2:
        raise ValueError("the two VDDC levels are equal")
    if f1 <= 0 or f2 <= 0:
        raise ValueError("a frequency is not positive")
    return (f2 - f1) / (v2 - v1)


def supply_phase_noise(k, density, offset):
    """L(fm) in dBc/Hz from pushing k (Hz/V) and VDDC noise density (V/rtHz),
    narrow-band FM: K^2 Sv / (2 fm^2)."""
    k = measure._number(k, "pushing")
    density = measure._number(density, "VDDC noise")
    offset = measure._number(offset, "offset")
    if density <= 0 or offset <= 0 or k == 0:
        raise ValueError("pushing, noise density and offset must be non-zero and positive")
    return 10.0 * math.log10(k ** 2 * density ** 2 / (2.0 * offset ** 2))


# --------------------------------------------------------------------------
# decks


def head(setup, title):
    return [f"* ortank pushing: {title}",
            f".include {setup.header}",
            f".include {setup.netlist}",
            f".include {ROOT}/cells/ortank.sp",
            pnbench.ports_text()]


def noise_deck(setup):
    """benches/vddc_noise.sp on the sign-off netlist, at the setup's code."""
    with open(os.path.join(ROOT, "benches", "vddc_noise.sp"), encoding="utf-8") as fh:
        text = fh.read()
    body = [line for line in text.splitlines()[1:] if not re.match(r"\.include\s+\$ROOT/", line)]
    if len(body) != len(text.splitlines()) - 3:
        raise ValueError("benches/vddc_noise.sp no longer includes ortank.sp and ports.inc alone")
    body = "\n".join(body)
    # the deck's own .param line comes first, so the setup's values follow it
    params = f".param code={setup.code}\n.param vdd={setup.vdd}\n.csparam"
    if body.count(".csparam") != 1 or body.count(".endc") != 1:
        raise ValueError("benches/vddc_noise.sp: expected one .csparam and one control block")
    body = body.replace(".csparam", params).replace(".endc", "echo vddc_noise-done\n.endc")
    return "\n".join(head(setup, "VDDC noise") + [body, ""])


def forced_deck(setup, name, level):
    # An ideal source forcing VDDC is the measurement here: it sets the core's
    # supply at two levels and takes the header's current either way.
    lines = head(setup, f"VDDC forced to {level:.4f} V")
    lines += [f".param code={setup.code} vtune=0.6 warm=1",
              f".param vdd={setup.vdd}",
              "",
              f"vforce    xdut.vddc 0  dc {level:.6f}",
              "",
              ".option trtol=1000",
              ".save v(xdut.tp) v(xdut.tn)",
              f".tran {TSTEP:.3e} {STOP:.3e} 0 {TSTEP:.3e}",
              ".control",
              "set num_threads=1",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {name}.txt v(xdut.tp) v(xdut.tn)",
              f"echo {name}-done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def frequency(setup, name, level):
    pnbench.ngspice(setup.folder, forced_deck(setup, name, level), name)
    cols = pnbench.read_table(os.path.join(setup.folder, name + ".txt"), ["time", "v(xdut.tp)", "v(xdut.tn)"])
    t = cols["time"]
    return measure.average_frequency(t, cols["v(xdut.tp)"] - cols["v(xdut.tn)"], end=t[-1], cycles=CYCLES)


# --------------------------------------------------------------------------
# bench


def run():
    setup = pnbench.environment()
    pnbench.write_spiceinit(setup)

    pnbench.ngspice(setup.folder, noise_deck(setup), "vddc_noise")
    params = benchpost.read_params(setup.folder)
    benchpost.check_noise_point(params)
    noise = vddcnoise.Noise(os.path.join(setup.folder, "vddc_noise.raw"))
    level = params["vddc"]

    levels = (level - STEP, level + STEP)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        freqs = list(pool.map(lambda item: frequency(setup, *item), (("low", levels[0]), ("high", levels[1]))))
    k = pushing(levels, freqs)

    emit("vddc_v", level)
    emit("f_low_ghz", freqs[0] * 1e-9)
    emit("f_high_ghz", freqs[1] * 1e-9)
    emit("k_mhz_per_v", k * 1e-6)
    for offset in vddcnoise.OFFSETS:
        density = noise.density(offset)
        emit(f"vddc_{offset / 1e6:g}m_nv", density * 1e9)
        emit(f"l_supply_{offset / 1e6:g}m_dbc", supply_phase_noise(k, density, offset))


def emit(name, value):
    print(f"{name} = {measure._number(value, name):.5g}")


def main(argv):
    if argv[1:]:
        print(f"pushing: unknown arguments {argv[1:]}", file=sys.stderr)
        return 2
    try:
        run()
    except (ValueError, KeyError, pnbench.SimError, OSError) as err:
        print(f"pushing: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
