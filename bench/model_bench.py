"""Model bench: the blocks measured at the corner, then the phase-domain model."""
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import block_measure as blocks  # noqa: E402
from bench.block_measure import BenchError, Corner  # noqa: E402
from model import area, channel_sweep, lms, logic_golden, phase_noise  # noqa: E402
from model.linear_loop import I_P_NOMINAL, K_VCO_NOMINAL, N_NOMINAL, Filter, Loop  # noqa: E402

CONTROLS = [0.45, 0.75, 1.05, 1.35]
# I_P moved under 0.5 % over five voltages of the window at tt, ss and ff, so the window's
# ends and the 0.9 V runs are enough to follow it.
PUMP_CONTROLS = [0.45, 1.35]
N_JITTER = 21.9
N_MAX = 25.0
COLD, HOT = -40.0, 125.0
WORKERS = 2
RING_OFFSETS = (100e3, 1e6, 10e6)
RING_SOURCES_LISTED = 8
LMS_CYCLES = 8192
QUANTIZATION_CYCLES = 1 << 16
DAC_GAINS = (0.7, 1.3)
GAIN_NOMINAL = I_P_NOMINAL * K_VCO_NOMINAL / N_NOMINAL
PROGRESS_SECONDS = 60


def progress(corner: Corner, started: float, done: threading.Event) -> None:
    while not done.wait(PROGRESS_SECONDS):
        print(f"progress: {(time.time() - started) / 60:.1f} min, {len(corner.cpu_by_run)} runs done, "
              f"{corner.cpu / 60:.1f} CPU min", flush=True)


def describe(choice: channel_sweep.Choice) -> str:
    return (f"channel {choice.channel / 1e6:.1f} MHz: band {choice.band}, gain count difference "
            f"{choice.difference}, trim {choice.trim}")


def describe_point(point: channel_sweep.Point) -> str:
    return (f"{describe(point.choice)}, lock at {point.choice.v_lock:.3f} V, K_VCO {point.k_vco / 1e6:.1f} MHz/V, "
            f"I_P {point.i_p * 1e6:.1f} uA, bandwidth {point.bandwidth / 1e6:.3f} MHz, "
            f"peaking {point.peaking:.2f} dB")


def running(controls, freqs):
    """The points of a sweep at which the ring oscillated."""
    keep = np.asarray(freqs) > 0
    return np.asarray(controls)[keep], np.asarray(freqs)[keep]


def drift_case(corner: Corner, vmid: float) -> dict:
    """Lock on the cold ring and pump, then hold the channel on the hot ones (review U4)."""
    channel = N_JITTER * phase_noise.F_REF
    cold_mid = blocks.ring_tuning(corner, range(blocks.BANDS), [vmid], COLD, folder="drift",
                                  allow_stalled=True)[:, 0]
    if not np.any(cold_mid > 0):
        raise BenchError("no band oscillates at vmid on the cold tables")
    # A band that stalls cold gives the search no edges to count.
    band = logic_golden.search_band(
        lambda k: phase_noise.divider_count(cold_mid[k], N_JITTER, channel_sweep.SEARCH_CYCLES)
        if cold_mid[k] > 0 else 0)
    cold = running(CONTROLS, blocks.ring_tuning(corner, [band], CONTROLS, COLD, folder="drift",
                                                allow_stalled=True)[0])
    hot = running(CONTROLS, blocks.ring_tuning(corner, [band], CONTROLS, HOT, folder="drift",
                                               allow_stalled=True)[0])
    if len(cold[0]) < len(CONTROLS):
        raise BenchError(f"band {band} stalls on the cold tables at {sorted(set(CONTROLS) - set(cold[0]))} V")
    taps = channel_sweep.preset_taps(vmid, corner.vdd)
    trim = logic_golden.gain_trim(channel_sweep.gain_difference(*cold, taps, N_JITTER))
    pump_cold = blocks.pump_trims(corner, [trim], temperature=COLD, folder="drift")[trim]
    pump_hot = blocks.pump_trims(corner, [trim], temperature=HOT, folder="drift")[trim]
    v_cold = phase_noise.lock_voltage(*cold, channel)
    result = {"band": band, "trim": trim, "v_cold": v_cold, "f_cold": phase_noise.tuning_at(*cold, vmid),
              "f_hot": (phase_noise.tuning_at(*hot, vmid) if len(hot[0]) == len(CONTROLS)
                        else float(np.interp(vmid, *hot)) if len(hot[0]) >= 2 else 0.0)}
    gain_cold = pump_cold["i_p"] * phase_noise.tuning_slope(*cold, v_cold) / N_JITTER / GAIN_NOMINAL
    v_hot = None
    if len(hot[0]) == len(CONTROLS):
        try:
            v_hot = phase_noise.lock_voltage(*hot, channel)
        except ValueError:
            v_hot = None
    result["held"] = v_hot is not None and blocks.CONTROL_LOW <= v_hot <= blocks.CONTROL_HIGH
    result["v_hot"] = v_hot
    gains = [gain_cold]
    if v_hot is not None:
        gains.append(pump_hot["i_p"] * phase_noise.tuning_slope(*hot, v_hot) / N_JITTER / GAIN_NOMINAL)
    result["gain_min"], result["gain_max"] = min(gains), max(gains)
    return result


def ring_sources(corner: Corner, band: int, control: float, isf: dict, offsets: dict) -> dict:
    """The ring's noise sources at the lock point: each stage transistor's white noise
    weighted by the impulse sensitivity at its drain and source over the held instants, its
    gate-referred flicker with its measured gate sensitivity, and the two bias lines summed
    through their own sensitivities."""
    slope = offsets["slope"]
    k_p = phase_noise.checked_sensitivity("pbias line", slope["pbias"], -1)
    k_n = phase_noise.checked_sensitivity("nbias line", slope["nbias"], 1)
    stage = blocks.ring_stage_noise(corner, band, control, isf["holds"])
    lines = blocks.ring_line_noise(corner, band, control, isf["holds"][0], k_p, k_n)
    instants = isf["instants"]
    h = {node: blocks.node_isf(isf, node, instants) for node in blocks.stage_nodes()}
    rail = np.zeros_like(instants)
    devices = {}
    for name, entry in stage["devices"].items():
        device = {"white": phase_noise.white_coefficient(h.get(entry["drain"], rail), h.get(entry["source"], rail),
                                                         entry["white"])}
        if entry["on"]:
            sensitivity = slope[name]
            # A starver passes more current as its gate moves away from its own rail.
            if entry["gate"] in ("pbias", "nbias"):
                sensitivity = phase_noise.checked_sensitivity(name, sensitivity, -1 if entry["p_type"] else 1)
            device["sensitivity"] = sensitivity
            device["gate_flicker"] = phase_noise.gate_referred_flicker(entry["flicker"], entry["gm"])
        devices[name] = device
    if not np.allclose(sum(lines["shares"].values()), lines["total"], rtol=0.02):
        raise BenchError("the bias lines' device shares do not add up to their total")
    missing = [key for key in lines["control"] if key not in lines["shares"]]
    if missing:
        raise BenchError(f"the bias lines' noise has no share of {', '.join(missing)}")
    zero = np.zeros_like(lines["total"])
    starvers = {line: sum(slope[name] for name, entry in stage["devices"].items() if entry["gate"] == line)
                for line in ("pbias", "nbias")}
    return {"k_p": k_p, "k_n": k_n, "starvers": starvers, "stage_f": stage["f"], "devices": devices,
            "line_f": lines["f"], "line_shares": lines["shares"],
            "bias": sum((share for key, share in lines["shares"].items() if key not in lines["control"]), zero),
            "control": sum((lines["shares"][key] for key in lines["control"]), zero)}


def main() -> int:
    started = time.time()
    corner = Corner()
    done = threading.Event()
    threading.Thread(target=progress, args=(corner, started, done), daemon=True).start()
    print("note: every figure below comes from the model fed by schematic block runs at this corner")
    print("note: ngspice has no periodic noise analysis and its devices are silent in transient, so jitter "
          "and phase noise are estimates from simulated sensitivities and .noise")

    # ring tuning of every band, comparator and edges
    with ThreadPoolExecutor(WORKERS) as pool:
        halves = [pool.submit(blocks.ring_tuning, corner, bands, CONTROLS) for bands in (range(4), range(4, 8))]
        window_job = pool.submit(blocks.comparator, corner)
        edges_job = pool.submit(blocks.edge_jitter, corner)
        table = np.vstack([half.result() for half in halves])
        window, edges = window_job.result(), edges_job.result()
    vmid = window["vmid"]
    print(f"vmid_v = {vmid:.4f}")
    taps = channel_sweep.preset_taps(vmid, corner.vdd)
    print(f"gain counts at the preset taps, {taps[0]:.4f} and {taps[1]:.4f} V at vdd = {corner.vdd} V")
    choices = [channel_sweep.logic_choice(CONTROLS, table, vmid, corner.vdd, f) for f in channel_sweep.channels()]
    channel = N_JITTER * phase_noise.F_REF
    chosen_j = channel_sweep.logic_choice(CONTROLS, table, vmid, corner.vdd, channel)
    if chosen_j.v_lock is None:
        raise BenchError(f"the search keeps band {chosen_j.band} for {channel / 1e6:.1f} MHz, which it cannot "
                         "reach inside the control window")
    band_j, v_j, trim_j = chosen_j.band, chosen_j.v_lock, chosen_j.trim
    trims = sorted({choice.trim for choice in choices} | {trim_j})

    # blocks at the lock point, and the drift case alongside
    with ThreadPoolExecutor(WORKERS) as pool:
        # The ring's two long transients go first, so the short runs fill in beside them.
        jobs = {"offsets": pool.submit(blocks.ring_offsets, corner, band_j, v_j, channel),
                "isf": pool.submit(blocks.ring_isf, corner, band_j, v_j, channel),
                "pump": pool.submit(blocks.pump_currents, corner, trims, trim_j),
                "pump_control": pool.submit(blocks.pump_over_control, corner, trim_j, PUMP_CONTROLS),
                "drift": pool.submit(drift_case, corner, vmid),
                "filter": pool.submit(blocks.filter_values, corner, band_j, v_j),
                "noise": pool.submit(blocks.block_noise, corner, trim_j, v_j),
                "integrator": pool.submit(blocks.integrator, corner, v_j),
                "vtoi": pool.submit(blocks.vtoi, corner, trim_j)}
        measured = {name: job.result() for name, job in jobs.items()}
    pumps, filters = measured["pump"], measured["filter"]
    half = filters["loaded"]
    network = phase_noise.common_mode(half)
    print(f"filter_r_kohm = {filters['bare']['r'] / 1e3:.3f}")
    print(f"filter_c1_pf = {filters['bare']['c1'] * 1e12:.2f}")
    print(f"filter_c2_pf = {filters['bare']['c2'] * 1e12:.3f}")
    print(f"filter_r3_kohm = {filters['bare']['r3'] / 1e3:.3f}")
    print(f"filter_c3_pf = {filters['bare']['c3'] * 1e12:.3f}")
    print(f"ring_input_ff = {filters['ring_input'] * 1e15:.2f}")

    # loop over the channel range
    # The jitter channel's trim, measured across the window, scales every trim's I_P from 0.9 V.
    sweep = dict(measured["pump_control"])
    sweep[blocks.VMID] = pumps[trim_j]["i_p"]
    pump_table = channel_sweep.pump_table({trim: pump["i_p"] for trim, pump in pumps.items()}, sweep, blocks.VMID)
    print(f"pump I_P at trim {trim_j}: " + ", ".join(f"{sweep[v] * 1e6:.1f} uA at {v:.2f} V" for v in sorted(sweep)))
    points, unreachable = [], []
    for choice in choices:
        if choice.v_lock is None:
            unreachable.append(choice)
            print(f"{describe(choice)}, which this band cannot make inside {blocks.CONTROL_LOW} to "
                  f"{blocks.CONTROL_HIGH} V, so the loop cannot lock there")
            continue
        points.append(channel_sweep.loop_point(choice, CONTROLS, table, pump_table, network))
        print(describe_point(points[-1]))
    print(f"band_search_unreachable = {len(unreachable)}")
    for name, point in (("lowest", channel_sweep.lowest(points, "bandwidth")),
                        ("highest", channel_sweep.highest(points, "bandwidth"))):
        print(f"{name} bandwidth at {describe_point(point)}")
        print(f"bandwidth_mhz = {point.bandwidth / 1e6:.4f}")
    point = channel_sweep.highest(points, "peaking")
    print(f"highest peaking at {describe_point(point)}")
    print(f"peaking_db = {point.peaking:.4f}")

    # jitter at N.F = 21.9
    pump = pumps[trim_j]
    t_vco = 1 / channel
    k_j = phase_noise.tuning_slope(CONTROLS, table[band_j], v_j)
    loop = Loop(i_p=pump["i_p"], k_vco=k_j, n=N_JITTER, network=network)
    print(f"jitter channel: band {band_j}, {v_j:.3f} V, K_VCO {k_j / 1e6:.1f} MHz/V, trim {trim_j}, "
          f"I_P {pump['i_p'] * 1e6:.1f} uA")
    f = np.logspace(np.log10(phase_noise.JITTER_LOW), np.log10(phase_noise.JITTER_HIGH), 400)
    print("note: the ring's phase noise and its parts are model estimates from simulated sensitivities and "
          "device noise on the schematic: each stage transistor's flicker from its measured gate-offset "
          "sensitivity and its gate-referred flicker from .noise, its white noise from .noise at "
          f"{blocks.HOLD_INSTANTS} held instants of the cycle weighted by the impulse sensitivity, and the pbias "
          "and nbias lines in one .noise through their measured sensitivities")
    sources = ring_sources(corner, band_j, v_j, measured["isf"], measured["offsets"])
    for line, value in (("pbias", sources["k_p"]), ("nbias", sources["k_n"])):
        print(f"ring_{line}_mhz_per_v = {value / 1e6:.2f}")
        print(f"ring_{line}_starvers_mhz_per_v = {sources['starvers'][line] / 1e6:.2f}")
    print(f"ring_offset_floor_mhz_per_v = {measured['offsets']['slope']['none'] / 1e6:.3f}")
    ring = phase_noise.ring_spectra(sources, f, channel)
    for offset in RING_OFFSETS:
        level = sum(phase_noise.ring_spectra(sources, np.array([offset]), channel).values())[0]
        print(f"ring_phase_noise_dbc_{offset / 1e6:g}mhz = {phase_noise.dbc(level):.1f}")
    at_1mhz = phase_noise.ring_spectra(sources, np.array([1e6]), channel, by_device=True)
    for part in phase_noise.RING_PARTS:
        print(f"ring_phase_noise_{part}_dbc_1mhz = {phase_noise.dbc(at_1mhz[part][0]):.1f}")
    total_1mhz = sum(at_1mhz[part][0] for part in phase_noise.RING_PARTS)
    print(f"ring_line_share_1mhz_pct = {100 * (at_1mhz['bias'][0] + at_1mhz['control'][0]) / total_1mhz:.1f}")
    devices = sorted(((value[0], name) for name, value in at_1mhz.items() if name not in phase_noise.RING_PARTS),
                     reverse=True)
    for value, name in devices[:RING_SOURCES_LISTED]:
        print(f"# ring source at 1 MHz: {name}, {100 * value / total_1mhz:.1f} % of the ring's S_phi")
    noise = measured["noise"]

    def current_density(case):
        return np.interp(np.log(f), np.log(noise[case]["f"]), noise[case]["i"] ** 2)

    up_share = (1.5 * t_vco + pump["reset_width"]) * phase_noise.F_REF
    dn_share = pump["reset_width"] * phase_noise.F_REF
    dac_share = 4 * t_vco * phase_noise.F_REF
    s_filter = np.interp(np.log(f), np.log(filters["noise_f"]), filters["noise_v"] ** 2) / 2
    sequence = phase_noise.channel_sequence(N_JITTER, QUANTIZATION_CYCLES)
    q_f, q_s = phase_noise.charge_spectrum(phase_noise.residual_charge(sequence, pump["i_p"], t_vco,
                                                                       ab_mismatch=pump["ab_mismatch"]))
    u_f, u_s = phase_noise.charge_spectrum(phase_noise.residual_charge(sequence, pump["i_p"], t_vco, cancel=False))
    spectra = {
        "ring_bias": phase_noise.from_vco(loop, f, ring["bias"]),
        "ring_control": phase_noise.from_vco(loop, f, ring["control"]),
        "ring_stage_white": phase_noise.from_vco(loop, f, ring["stage_white"]),
        "ring_stage_flicker": phase_noise.from_vco(loop, f, ring["stage_flicker"]),
        "pump": phase_noise.from_current(loop, f, up_share * current_density("up") + dn_share * current_density("dn")),
        "dac": phase_noise.from_current(loop, f, dac_share * current_density("dac")),
        "filter": phase_noise.from_control(loop, f, s_filter),
        "reference": phase_noise.from_edge(loop, f, edges["reference"], channel),
        "divider": phase_noise.from_edge(loop, f, edges["divider"], channel),
        "quantization": phase_noise.from_current(loop, f, np.interp(f, q_f, q_s)),
    }
    parts = {name: phase_noise.jitter_seconds(f, s, channel) for name, s in spectra.items()}
    ring_parts = {name: parts.pop(name) for name in list(parts) if name.startswith("ring_")}
    parts["ring"] = np.sqrt(sum(value ** 2 for value in ring_parts.values()))
    for name, value in ring_parts.items():
        print(f"jitter_{name}_ps = {value * 1e12:.3f}")
    print(f"jitter_ring_stage_ps = {np.hypot(ring_parts['ring_stage_white'], ring_parts['ring_stage_flicker']) * 1e12:.3f}")
    for name, value in parts.items():
        print(f"jitter_{name}_ps = {value * 1e12:.3f}")
    uncancelled = phase_noise.from_current(loop, f, np.interp(f, u_f, u_s))
    print(f"jitter_quantization_uncancelled_ps = {phase_noise.jitter_seconds(f, uncancelled, channel) * 1e12:.2f}")
    print(f"jitter_ps = {np.sqrt(sum(v ** 2 for v in parts.values())) * 1e12:.3f}")
    if os.environ.get("MODEL_PLOT"):
        plotted = {name: value for name, value in spectra.items() if not name.startswith("ring_")}
        plotted["ring"] = sum(value for name, value in spectra.items() if name.startswith("ring_"))
        np.savez(os.environ["MODEL_PLOT"], f=f, **plotted, corner=corner.name)

    # LMS settling at the lowest and highest pump current of the channels
    integrator = lms.Integrator(**{k: measured["integrator"][k] for k in ("k_i", "k_p", "offset", "rail_low",
                                                                          "rail_high")})
    vtoi = measured["vtoi"]
    curve = lms.VoltageToCurrent(vtoi["vint"] - vmid, vtoi["share"])
    limits = lms.Window(high=window["high"], low=window["low"])
    print(f"integrator_ki_per_us = {integrator.k_i / 1e6:.3f}")
    print(f"integrator_kp = {integrator.k_p:.2f}")
    print(f"integrator_offset_mv = {integrator.offset * 1e3:.3f}")
    print(f"vtoi_gain_per_v = {vtoi['gain_per_v']:.3f}")
    print(f"comparator_high_v = {window['high']:.4f}")
    print(f"comparator_low_v = {window['low']:.4f}")
    ordered = sorted(points, key=lambda point: point.i_p)
    trips = 0
    for point in (ordered[0], ordered[-1]):
        # An integer channel holds the LMS, so a channel whose N.F is integer runs at N.9 below.
        n = min(np.floor(point.choice.n) + 0.9, N_MAX - 0.1)
        lms_sequence = phase_noise.channel_sequence(n, LMS_CYCLES)
        for gain in DAC_GAINS:
            run = lms.simulate(lms_sequence, Filter(**{k: half[k] for k in ("c1", "r", "c2", "r3", "c3")}),
                               integrator, curve, limits, point.i_p, 1 / (n * phase_noise.F_REF), gain)
            settle = lms.settling_time(run.gain)
            trips += run.trips
            print(f"lms case: band {point.choice.band}, N.F {n:.2f}, DAC gain {gain}, vint from {run.vint.min():+.3f} to "
                  f"{run.vint.max():+.3f} V, final gain {run.gain[-lms.AVERAGE_CYCLES:].mean():.4f}")
            print(f"lms_settle_us = {settle * 1e6:.2f}")
    print(f"lms_range_trips = {trips}")

    # drift case and area
    drift = measured["drift"]
    print(f"drift: band {drift['band']}, trim {drift['trim']}, control {drift['v_cold']:.3f} V cold, "
          + (f"{drift['v_hot']:.3f} V hot" if drift["v_hot"] is not None else "channel out of the band hot"))
    print(f"drift_band_move_pct = {100 * (drift['f_hot'] / drift['f_cold'] - 1):.2f}")
    print(f"drift_lock_held = {int(drift['held'])}")
    print(f"drift_gain_min = {drift['gain_min']:.4f}")
    print(f"drift_gain_max = {drift['gain_max']:.4f}")
    library = area.read_library([corner.netlist, ROOT / "spice" / "simsplit_core.sp",
                                 ROOT / "spice" / "divider_chain.sp"])
    library.update(area.subcircuits(blocks.standard_cells(["sky130_fd_sc_hd__clkbuf_4"])))
    print("note: area_mm2 is the sum of device footprints, an estimate until the blocks are drawn, "
          "without the logic")
    print(f"area_mm2 = {area.area_um2('simsplit_core', library) * 1e-6:.4f}")
    done.set()
    corner.print_cpu(started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
