"""Synthetic waveforms with known answers."""

import numpy as np

from cauxo.rawfile import Plot, Variable, write_raw

F_OSC = 16e6


def sine(amplitude=0.37, center=0.9, frequency=F_OSC, cycles=40, per_cycle=32, phase=0.3):
    t = np.arange(cycles * per_cycle + 1) / (per_cycle * frequency)
    return t, center + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def clock(t, duty, frequency=F_OSC, vdd=1.8, sharpness=3.0):
    """Clock that crosses vdd/2 rising at k/f and falling at (k + duty)/f."""
    angle = 2 * np.pi * (frequency * t - duty / 2)
    swing = np.clip(sharpness * (np.cos(angle) - np.cos(np.pi * duty)), -1, 1)
    return vdd * (0.5 + 0.5 * swing)


def step(t, at, vdd=1.8, edge=1e-9):
    return vdd * np.clip((t - at) / edge + 0.5, 0, 1)


def osc_run(path, vdd=1.8, stop=50e-6, t_done=17e-6, final_code=10, fine=0, duty=0.47,
            settled=0.37, ripple=0.01, tau=2e-6, start=3e-3, supply=250e-6, per_cycle=32,
            code_glitch_at=None):
    """Raw file shaped like an osc run, with known figures.

    The gate grows as start·exp(t/tau) about a bias that ramps in with the
    supply over 1 us, until it reaches `settled`, which then carries a 100 kHz
    ripple of ±ripple.
    """
    t = np.arange(int(round(stop * F_OSC * per_cycle)) + 1) / (per_cycle * F_OSC)
    bias = 0.9 * np.clip(t / 1e-6, 0, 1)
    amplitude = np.minimum(start * np.exp(t / tau), settled)
    amplitude = amplitude * (1 + ripple * np.sin(2 * np.pi * 100e3 * t))
    carrier = np.sin(2 * np.pi * F_OSC * t)

    code = np.where(t < 5e-6, 31,
                    np.maximum(final_code, 31 - np.floor((t - 5e-6) / 0.4e-6))).astype(int)
    if code_glitch_at is not None:
        code = np.where((t > code_glitch_at) & (t < code_glitch_at + 1e-6), code ^ 1, code)

    vectors = {
        "time": t,
        "v(xin)": bias + amplitude * carrier,
        "v(xout)": bias - 1.5 * amplitude * carrier,
        "v(clk_out)": clock(t, duty, vdd=vdd),
        "v(done)": step(t, t_done, vdd) if t_done is not None else np.zeros_like(t),
        "v(weak)": np.zeros_like(t),
        "v(fine)": np.full_like(t, vdd * fine),
        "i(vsup)": -(supply + 30e-6 * np.sin(2 * np.pi * F_OSC * t + 0.7)),
    }
    for bit in range(5):
        vectors[f"v(code{bit})"] = vdd * ((code >> bit) & 1).astype(float)

    order = ["time", "v(xin)", "v(xout)", "v(clk_out)", "v(done)", "v(weak)", "v(fine)",
             *[f"v(code{bit})" for bit in range(5)], "i(vsup)"]
    kinds = {"time": "time", "i(vsup)": "current"}
    plot = Plot(
        title="synthetic osc run",
        plotname="Transient Analysis",
        flags=["real"],
        variables=[Variable(name, kinds.get(name, "voltage")) for name in order],
        vectors={name: vectors[name] for name in order},
    )
    write_raw(path, [plot])
    return plot


def startup_answer(level=0.3, tau=2e-6, start=3e-3):
    return tau * np.log(level / start)
