"""Conversion gain against trim code at one corner, from block simulations.

The LNA is a Thevenin source at its collectors for every code (open voltage
per volt available and output impedance, from AC runs of the LNA with its
coils, bias and DAC). The mixer is its input impedance at the RF frequency
and its transresistance from RF current to IF voltage, from a short
transient of the switching quad with its IF load, CMFB, LO buffer and the
detector and test clock inputs that also load the IF:

    i_quad(code) = v_open(code) / (z_out(code) + z_mixer)
    CG(code) = 20 log10(|i_quad(code)| r_conv)

The gain is per volt available at the antenna port, so it is the
specification's conversion gain.
"""

import re
from dataclasses import dataclass

import numpy as np

from ferix import decks, spice
from ferix.measure import fourier_amplitude, read_wrdata

CODES = range(32)
QUAD_CURRENT = 20e-6       # small signal, about the -40 dBm collector current into the couplers
QUAD_STOP = 30e-9          # 10 ns to settle, then two IF periods


@dataclass
class Lna:
    v_open: np.ndarray     # differential volts at cp-cn per volt available, one a code
    z_out: np.ndarray      # differential ohms, one a code


@dataclass
class Mixer:
    z_in: complex          # differential ohms at the RF frequency
    r_conv: float          # IF peak volts per RF peak ampere


def phasor(time, values, frequency, start, stop, points_per_period=64):
    """Complex amplitude of one frequency over [start, stop] (whole periods)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start} to {stop} s is outside the record")
    periods = round((stop - start) * frequency)
    if periods < 1 or abs(periods - (stop - start) * frequency) > 1e-6 * periods:
        raise ValueError("the window must hold a whole number of periods")
    grid = start + np.arange(periods * points_per_period) / (points_per_period * frequency)
    sampled = np.interp(grid, time, values)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))


def conversion_gain_db(lna, mixer):
    """Model gain for every code of LNA."""
    current = np.abs(lna.v_open / (lna.z_out + mixer.z_in))
    return 20 * np.log10(current * mixer.r_conv)


def _bias_for(blocks):
    """Bias with the outputs that BLOCKS don't take tied to the rail they'd see."""
    ports = {"ib_fold": "vdd", "ib_dac": "vdd", "ib_lo": "vss", "ib_cmfb": "vdd",
             "ib_det": "vdd", "ib_clk": "vss"}
    for port in blocks:
        ports[port] = port
    return ("xbias vdd vss {ib_fold} {ib_dac} {ib_lo} {ib_cmfb} {ib_det} {ib_clk} vgq vcm_ref bias"
            .format(**ports))


def simulate_lna(corner):
    """Thevenin equivalent of the LNA at its collectors for every trim code."""
    lines = [
        decks.supplies(),
        _bias_for(["ib_dac"]),
        "xdac vdd vss ib_dac dac0 dac1 dac2 dac3 dac4 iref trim_dac",
        "xlna vdd vss rfp rfn xp xn bp bn cp cn ep en ecm ccm iref lna",
        "xcoils xp xn bp bn ep en ecm cp cn ccm coils",
        decks.code_bits(0),
        # 1 V available: 1 V of EMF a side
        "vrfp srfp 0 dc 0 ac 1",
        "vrfn srfn 0 dc 0 ac 1 180",
        f"rrfp srfp rfp {decks.SOURCE_OHM}",
        f"rrfn srfn rfn {decks.SOURCE_OHM}",
        "iinp 0 cp dc 0 ac 0",
        "iinn 0 cn dc 0 ac 0 180",
        ".control",
        "set num_threads=1",
    ]
    for code in CODES:
        for bit in range(5):
            level = corner.vdd if code >> bit & 1 else 0
            lines.append(f"alter vdac{bit} dc={level}")
        lines += [
            "alter @vrfp[acmag]=1", "alter @vrfn[acmag]=1",
            "alter @iinp[acmag]=0", "alter @iinn[acmag]=0",
            f"ac lin 1 {decks.RF_HZ} {decks.RF_HZ}",
            f"let open_re_{code} = real(v(cp)-v(cn))",
            f"let open_im_{code} = imag(v(cp)-v(cn))",
            f"print open_re_{code} open_im_{code}",
            "alter @vrfp[acmag]=0", "alter @vrfn[acmag]=0",
            "alter @iinp[acmag]=1", "alter @iinn[acmag]=1",
            f"ac lin 1 {decks.RF_HZ} {decks.RF_HZ}",
            f"let zout_re_{code} = real(v(cp)-v(cn))",
            f"let zout_im_{code} = imag(v(cp)-v(cn))",
            f"print zout_re_{code} zout_im_{code}",
        ]
    lines.append(".endc")
    log = spice.run(corner, "model_lna", "\n".join(lines), top=False)
    names = [f"{kind}_{part}_{code}" for code in CODES
             for kind in ("open", "zout") for part in ("re", "im")]
    values = spice.printed(log, names)
    v_open = np.array([values[f"open_re_{c}"] + 1j * values[f"open_im_{c}"] for c in CODES])
    z_out = np.array([values[f"zout_re_{c}"] + 1j * values[f"zout_im_{c}"] for c in CODES])
    return Lna(v_open=v_open, z_out=z_out)


def simulate_mixer(corner):
    """Input impedance and transresistance of the switching quad."""
    omega = 2 * np.pi * decks.RF_HZ
    lines = [
        decks.supplies(),
        _bias_for(["ib_fold", "ib_lo", "ib_cmfb", "ib_det", "ib_clk"]),
        "xmixer vdd vss cp cn gp gn ifp ifn vgq ib_fold mixer",
        "xifload vdd vss ifp ifn ct vcmfb ifload",
        "xcmfb vdd vss ct vcm_ref vcmfb ib_cmfb cmfb",
        "xlobuf vdd vss lop lon gp gn ib_lo lobuf",
        # the detector and the test clock load the IF in receive mode too
        f"vvtarget vtarget 0 {decks.VTARGET}",
        "xdet vdd vss ifp ifn vtarget vss vss ib_det detp detn detector",
        "xclk vdd vss ifp ifn vss ib_clk clk testclk",
        decks.lo_source(),
        decks.if_load(),
        # the collectors' DC path is the LNA tank, far above the couplers' impedance
        "rdcp cp vdd 100k",
        "rdcn cn vdd 100k",
        f"iinp 0 cp dc 0 sin(0 {QUAD_CURRENT / 2:.6g} {decks.RF_HZ})",
        f"iinn 0 cn dc 0 sin(0 {-QUAD_CURRENT / 2:.6g} {decks.RF_HZ})",
        ".control",
        "set num_threads=1",
        # the record starts 0.1 ns ahead of the window so that rounding never cuts it
        f"tran 1p {QUAD_STOP} {QUAD_STOP - 2 / decks.IF_HZ - 0.1e-9:.4g} 1p",
        "wrdata model_mixer.dat v(ifp)-v(ifn) v(cp)-v(cn)",
        ".endc",
    ]
    spice.run(corner, "model_mixer", "\n".join(lines), top=False)
    time, (v_if, v_in) = read_wrdata(corner.folder / "model_mixer.dat", 2)
    start, stop = time[-1] - 2 / decks.IF_HZ, time[-1]
    # QUAD_CURRENT/2 peak flows into cp and out of cn, the same loop current as the LNA runs use
    loop = QUAD_CURRENT / 2 * np.sin(omega * time)
    z_in = phasor(time, v_in, decks.RF_HZ, start, stop) / phasor(time, loop, decks.RF_HZ, start, stop)
    r_conv = fourier_amplitude(time, v_if, decks.IF_HZ, periods=2) / (QUAD_CURRENT / 2)
    return Mixer(z_in=complex(z_in), r_conv=float(r_conv))


def gain_table(corner):
    """Model conversion gain in dB for codes 0 to 31 at CORNER."""
    return conversion_gain_db(simulate_lna(corner), simulate_mixer(corner))
