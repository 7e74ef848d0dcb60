"""Spacing and jitter budgets recomputed from the model parameters (estimates)."""

import math

import numpy as np

WORST_SIGMAS = 3.4      # worst of 160 spacings a corner
SAMPLER_RESIDUE_PS = 0.15


def lock_band(params, f_ghz):
    """Band the start-up ends in: the first, from band 0 up, whose vctrl for D = T lies inside vwin."""
    target = 1e3 / f_ghz / 8
    for band in range(len(params.delay_ps)):
        low = np.interp(params.vwin_hi, params.vctrl, params.delay_ps[band])
        high = np.interp(params.vwin_lo, params.vctrl, params.delay_ps[band])
        if low <= target <= high:
            return band
    return None


def spacing(params, f_ghz=4.0, ppm=900.0, windows=128, band=None):
    """Spacing error budget in ps: each item, sigma, and the worst of LSB/2 + pulling + 3.4 sigma."""
    band = lock_band(params, f_ghz) if band is None else band
    if band is None:
        raise ValueError(f"no band reaches {f_ghz} GHz inside vwin")
    period = 1e3 / f_ghz
    beat = 1e6 / ppm
    count_ps = period / beat
    window_ns = beat / 8 * period * 1e-3

    # each window edge sits on the clk_cal grid of eight helper cycles, uniform in its cell
    quantisation = 8 / math.sqrt(12) * math.sqrt(2) * count_ps / math.sqrt(windows)

    # helper phase wanders between the two beats of a window, taken against N_b
    helper = (params.jitter_ps_window * math.sqrt(window_ns / params.jitter_window_ns)
              * math.sqrt(7 / 8) / math.sqrt(windows))

    items = {
        "count and window quantisation": quantisation,
        "helper jitter": helper,
        "mux input paths": math.sqrt(2) * params.mux_sigma_ps,
        "sampler residue after swap (allocation)": SAMPLER_RESIDUE_PS,
        "DLL ripple": ripple(params, band),
    }
    sigma = math.sqrt(sum(v * v for v in items.values()))
    half_lsb = max(abs(s) for s in params.trim_step_ps(band)) / 2
    pulling = period / 8 * params.pull_ppm_beat / ppm

    # each trim must take up its spacing's mismatch, the static error on spacing 1
    # and the systematic offsets, from mid-scale
    mismatch = max(params.mismatch_sigma_ps["rise"])
    offsets = systematic_offsets(params, band)
    return {
        "trim_reach_ps": min(params.trim_reach_ps(band)),
        "offset_to_cover_ps": 4 * mismatch + static_error(params) + float(np.abs(offsets).max()),
        "band": band,
        "count_ps": count_ps,
        "half_lsb_ps": half_lsb,
        "pulling_ps": pulling,
        "items_ps": items,
        "sigma_ps": sigma,
        "worst_ps": half_lsb + pulling + WORST_SIGMAS * sigma,
    }


def systematic_offsets(params, band, f_ghz=4.0):
    """Far-tap spacing errors at trim 16 with the line at one period, from the trim table and tap offsets."""
    table = params.chain_trim_ps()[band].mean(axis=0)[:, 16]
    delays = table * (1e3 / f_ghz) / table.sum()
    taps = np.cumsum(delays) + params.tap_offset_ps["rise"]
    spacings = np.diff(np.concatenate([[taps[-1] - 1e3 / f_ghz], taps]))
    return spacings - 1e3 / f_ghz / 8


def ripple(params, band):
    """Stage delay step a reference cycle from the pump's up/down mismatch over its reset pulse."""
    step_v = abs(params.icp_up_ua - params.icp_dn_ua) * params.reset_ps * 1e-3 / params.c_ctrl_ff
    return params.kdl_ps_per_v[band] / 8 * step_v


def static_error(params):
    """Static phase error at the detector: pump mismatch over the reset pulse, plus the detector's own."""
    mismatch = (params.icp_up_ua - params.icp_dn_ua) / min(params.icp_up_ua, params.icp_dn_ua)
    return abs(mismatch * params.reset_ps) + abs(params.pd_offset_ps)


def helper_noise(params, f_ghz=4.0, offset_mhz=1.0, power_mw=0.6):
    """Phase noise at an offset and ring figure of merit from the accumulated jitter.

    A free-running ring's timing variance grows as c*tau, so
    L(f) = f0^2 * c / f^2 with c = sigma(100 ns)^2 / 100 ns.
    """
    c = (params.jitter_ps_100ns * 1e-12) ** 2 / 100e-9
    f0 = f_ghz * 1e9
    offset = offset_mhz * 1e6
    noise = 10 * math.log10(f0 ** 2 * c / offset ** 2)
    fom = noise - 20 * math.log10(f0 / offset) + 10 * math.log10(power_mw)
    return {"phase_noise_dbc_hz": noise, "fom_db": fom}


def calibration_time(f_ghz=3.2, ppm=900.0, bang_passes=4):
    """CAL time in ms: the LSB measurement, five binary passes and the bang-bang passes.

    Each estimate of M windows costs M + 4 beats, because two beats are skipped
    after each of the two swap changes.
    """
    beat_us = 1e6 / ppm / f_ghz * 1e-3
    windows = 2 * (128 + 4) + 5 * 8 * (16 + 4) + bang_passes * 8 * (128 + 4)
    return windows * beat_us * 1e-3


def line_jitter(stage_ps=0.2, spine_ps=0.3):
    """The plan's allocation: eight stages and a spine, rss (needs stage .noise to recompute)."""
    return math.sqrt(8 * stage_ps ** 2 + spine_ps ** 2)


def table(params, f_ghz=4.0, ppm=900.0, windows=128):
    if lock_band(params, f_ghz) is None:
        lines = [f"no band reaches {f_ghz} GHz inside vwin, so there is no spacing budget"]
    else:
        result = spacing(params, f_ghz, ppm, windows)
        lines = [f"spacing budget at {f_ghz} GHz, band {result['band']}, {ppm:.0f} ppm, M = {windows} (estimate)"]
        for name, value in result["items_ps"].items():
            lines.append(f"  {name:32s} {value:6.3f} ps sigma")
        lines.append(f"  {'sigma':32s} {result['sigma_ps']:6.3f} ps")
        lines.append(f"  {'LSB/2':32s} {result['half_lsb_ps']:6.3f} ps")
        lines.append(f"  {'pulling over the beat':32s} {result['pulling_ps']:6.3f} ps")
        lines.append(f"  {'LSB/2 + pulling + 3.4 sigma':32s} {result['worst_ps']:6.3f} ps")
        lines.append(f"  {'trim reach from mid-scale':32s} {result['trim_reach_ps']:6.3f} ps, against "
                     f"{result['offset_to_cover_ps']:.3f} ps of 4 sigma mismatch, static error and offsets")
    noise = helper_noise(params, f_ghz)
    lines.append(f"helper {noise['phase_noise_dbc_hz']:.1f} dBc/Hz at 1 MHz, FoM {noise['fom_db']:.1f} dB "
                 f"at 0.6 mW (estimate)")
    lines.append(f"static phase error {static_error(params):.2f} ps (estimate)")
    lines.append(f"CAL at 3.2 GHz and 900 ppm with 4 bang-bang passes {calibration_time():.2f} ms (estimate)")
    return "\n".join(lines)
