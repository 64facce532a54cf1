import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from stofrac.models import model

WINDOW_TOLERANCE_V = 1e-6
TAP_KEYS = ["v_m", "v_a", "v_b", "v_low", "v_high", "delta_v", "source_ohm", "precharge_ohm"]
FILTER_KEYS = ["r1", "c1", "c2", "r3", "c3"]


def _section(data, key):
    if not isinstance(data, dict) or key not in data:
        raise ValueError(f"measurements lack {key!r}")
    return data[key]


def _number(data, key, low=-math.inf, high=math.inf, where=""):
    value = _section(data, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}{key} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{where}{key} is not finite")
    if not low < value < high:
        raise ValueError(f"{where}{key} = {value:g} is outside {low:g} to {high:g}")
    return value


def _vector(data, key, length=None, low=-math.inf, high=math.inf, where=""):
    value = _section(data, key)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{where}{key} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{where}{key} is not a list of numbers")
    if length is not None and array.size != length:
        raise ValueError(f"{where}{key} holds {array.size} values, not {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{where}{key} holds a value that is not finite")
    if np.any(array <= low) or np.any(array >= high):
        raise ValueError(f"{where}{key} holds a value outside {low:g} to {high:g}")
    return array


def _ring_rows(ring, points):
    rows = _section(ring, "frequency_hz")
    if isinstance(rows, dict):
        items = []
        for band, row in rows.items():
            try:
                index = int(band)
            except (TypeError, ValueError):
                raise ValueError(f"ring band {band!r} is not a number") from None
            items.append((index, row))
    elif isinstance(rows, list):
        if len(rows) != model.BANDS:
            raise ValueError(f"ring table holds {len(rows)} bands, not {model.BANDS}")
        items = [(band, row) for band, row in enumerate(rows) if row is not None]
    else:
        raise ValueError("ring frequency_hz is neither a list of bands nor a mapping")
    if not items:
        raise ValueError("ring table holds no band")
    table = np.full((model.BANDS, points), np.nan)
    for band, row in items:
        if not 0 <= band < model.BANDS:
            raise ValueError(f"ring band {band} is outside 0 to 15")
        table[band] = _vector({"row": row}, "row", points, 1e8, 1e11, where=f"ring band {band} ")
        if np.any(np.diff(table[band]) >= 0):
            raise ValueError(f"ring band {band} does not fall as vtune rises")
    present = [band for band, _ in items]
    for band in present:
        if band + 1 in present and np.any(table[band + 1] >= table[band]):
            raise ValueError(f"ring band {band + 1} is not slower than band {band}")
    return table


def lock_point_gain(point):
    """Slope (Hz/V) of a lock point's pair of ring runs, negative for a ring that slows as vtune rises."""
    low = _number(point, "vtune_low_v", 0.0, 1.0, where="lock point ")
    high = _number(point, "vtune_high_v", 0.0, 1.0, where="lock point ")
    f_low = _number(point, "frequency_low_hz", 1e8, 1e11, where="lock point ")
    f_high = _number(point, "frequency_high_hz", 1e8, 1e11, where="lock point ")
    if not high > low:
        raise ValueError("lock point vtune_high_v must lie above vtune_low_v")
    return (f_high - f_low) / (high - low)


def _lock_gains(m, table):
    """(band, vtune, gain) of every lock point that the blocks bench measured; none for the loop bench."""
    points = m.get("lock_points", [])
    if not isinstance(points, list):
        raise ValueError("lock_points is not a list")
    gains = []
    for point in points:
        band = _section(point, "band")
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < model.BANDS:
            raise ValueError(f"lock point band {band!r} is not a band")
        if not np.all(np.isfinite(table[band])):
            raise ValueError(f"lock point in band {band}, which the ring table lacks")
        vtune = _number(point, "vtune_v", 0.0, 1.0, where="lock point ")
        gain = lock_point_gain(point)
        if gain >= 0:
            raise ValueError(f"lock point in band {band} at {vtune:.4f} V: the ring does not fall as vtune rises")
        gains.append((band, vtune, gain))
    return gains


def from_measurements(measurements):
    """Parameters fitted to the blocks bench's figures; refuses a garbled dict with ValueError."""
    m = measurements
    if not isinstance(m, dict):
        raise ValueError("measurements must be a mapping")
    corner = _section(m, "corner")
    if not isinstance(corner, str) or not corner:
        raise ValueError("corner must be a name")
    vdd = _number(m, "vdd", 0.4, 1.0)
    rscale = _number(m, "rscale", 0.0, 2.0)
    cscale = _number(m, "cscale", 0.0, 2.0)

    # ring
    ring = _section(m, "ring")
    vtune = _vector(ring, "vtune_v", low=0.0, high=vdd, where="ring ")
    if vtune.size < 2 or np.any(np.diff(vtune) <= 0):
        raise ValueError("ring vtune_v must rise through two or more points")
    low, high = model.WINDOW_V
    if abs(vtune[0] - low) > WINDOW_TOLERANCE_V or abs(vtune[-1] - high) > WINDOW_TOLERANCE_V:
        raise ValueError("ring vtune_v must run from 0.20 to 0.45 V")
    table = _ring_rows(ring, vtune.size)

    # pump
    pump = _section(m, "pump")
    codes = _vector(pump, "code", low=-1, high=model.CODES, where="pump ")
    if np.any(codes != np.round(codes)) or np.unique(codes).size != codes.size:
        raise ValueError("pump codes must be distinct integers")
    source = _vector(pump, "source_a", codes.size, 0.0, 1e-3, where="pump ")
    sink = _vector(pump, "sink_a", codes.size, 0.0, 1e-3, where="pump ")
    order = np.argsort(codes)
    for name, values in (("source", source), ("sink", sink)):
        if np.any(np.diff(values[order]) <= 0):
            raise ValueError(f"pump {name} does not rise with the code")
    pump_source = np.full(model.CODES, np.nan)
    pump_sink = np.full(model.CODES, np.nan)
    pump_source[codes.astype(int)] = source
    pump_sink[codes.astype(int)] = sink

    window = _section(m, "pump_window")
    _number(window, "code", -1, model.CODES, where="pump_window ")
    window_v = _vector(window, "vtune_v", low=0.0, high=vdd, where="pump_window ")
    if window_v.size < 2 or np.any(np.diff(window_v) <= 0):
        raise ValueError("pump_window vtune_v must rise through two or more points")
    window_source = _vector(window, "source_a", window_v.size, 0.0, 1e-3, where="pump_window ")
    window_sink = _vector(window, "sink_a", window_v.size, 0.0, 1e-3, where="pump_window ")

    ical = _number(m, "ical_a", 0.0, 1e-3)
    ical_error = _number(m, "ical_ratio_error", -1.0, 1.0)

    # taps
    taps = _section(m, "taps")
    tap = {key: _number(taps, key, 0.0, vdd if key.startswith("v") else math.inf, where="taps ")
           for key in TAP_KEYS if key not in ("source_ohm", "precharge_ohm", "delta_v")}
    tap["delta_v"] = _number(taps, "delta_v", 0.0, vdd, where="taps ")
    tap["source_ohm"] = _number(taps, "source_ohm", 0.0, 1e7, where="taps ")
    tap["precharge_ohm"] = _number(taps, "precharge_ohm", 0.0, 1e7, where="taps ")
    if not tap["v_a"] < tap["v_m"] < tap["v_b"]:
        raise ValueError("taps must order v_a < v_m < v_b")
    if not tap["v_low"] < tap["v_m"] < tap["v_high"]:
        raise ValueError("taps must order v_low < v_m < v_high")
    v_m = tap["v_m"]
    if not window_v[0] <= v_m <= window_v[-1]:
        raise ValueError("pump_window does not reach V_M")

    detector = _section(m, "detector")
    reset_pulse = _number(detector, "reset_pulse_s", 0.0, 1e-9, where="detector ")
    dead_zone = _number(detector, "dead_zone_s", -1e-15, 1e-9, where="detector ")
    latency = _number(_section(m, "divider"), "latency_s", 0.0, 4e-9, where="divider ")
    passives = _section(m, "filter")
    filter_values = {key: _number(passives, key, 0.0, 1.0 if key.startswith("c") else 1e7, where="filter ")
                     for key in FILTER_KEYS}

    # the pulse pair's charge at zero lag, where a bench measured it, less what the model's currents give
    pulse_charge = 0.0
    pulse_source = "not measured by this bench, taken as 0"
    if "pulse_charge" in m:
        pulse = _section(m, "pulse_charge")
        charge = _number(pulse, "charge_c", -1e-12, 1e-12, where="pulse_charge ")
        code = _number(pulse, "code", -1, model.CODES, where="pulse_charge ")
        at = _number(pulse, "vtune_v", 0.0, vdd, where="pulse_charge ")
        if code != int(code) or not np.isfinite(pump_source[int(code)]):
            raise ValueError(f"pulse_charge code {code!r} has no pump level")
        code = int(code)
        own = (pump_source[code] * np.interp(at, window_v, window_source) / np.interp(v_m, window_v, window_source)
               - pump_sink[code] * np.interp(at, window_v, window_sink) / np.interp(v_m, window_v, window_sink))
        pulse_charge = charge - own * reset_pulse
        pulse_source = (f"benches/refspur.sp at zero lag, code {code}, {at:.4f} V: {charge * 1e15:.4g} fC less "
                        f"{own * reset_pulse * 1e15:.4g} fC of the currents' mismatch over the reset pulse")

    p = model.Parameters(
        corner=corner, vdd=vdd, reference_hz=model.REFERENCE_HZ,
        ring_vtune_v=vtune, ring_frequency_hz=table, ring_lock_gains=_lock_gains(m, table),
        pump_source_a=pump_source, pump_sink_a=pump_sink,
        window_vtune_v=window_v,
        window_source_ratio=window_source / np.interp(v_m, window_v, window_source),
        window_sink_ratio=window_sink / np.interp(v_m, window_v, window_sink),
        ical_a=ical, ical_ratio_error=ical_error,
        v_m=v_m, v_a=tap["v_a"], v_b=tap["v_b"], v_low=tap["v_low"], v_high=tap["v_high"],
        delta_v=tap["delta_v"], tap_source_ohm=tap["source_ohm"], precharge_ohm=tap["precharge_ohm"],
        reset_pulse_s=reset_pulse, dead_zone_s=max(dead_zone, 0.0), divider_latency_s=latency,
        pulse_charge_c=pulse_charge, **filter_values,
    )
    p.sources = {"corner": "blocks bench", "vdd": "corner supply",
                 "r1": f"filter R1 at rscale {rscale:g}", "r3": f"filter R3 at rscale {rscale:g}",
                 "c1": f"filter C1 at cscale {cscale:g}", "c2": f"filter C2 at cscale {cscale:g}",
                 "c3": f"filter C3 at cscale {cscale:g}", "pulse_charge_c": pulse_source}
    return p


def measurements_from(p, rscale=1.0, cscale=1.0, bands=None, codes=None):
    """The blocks bench's dict as the model itself would measure it, for tests of the fit and its callers."""
    bands = range(model.BANDS) if bands is None else bands
    codes = range(model.CODES) if codes is None else codes
    vtune = np.linspace(model.WINDOW_V[0], model.WINDOW_V[1], 6)
    rows = [None] * model.BANDS
    for band in bands:
        rows[band] = [float(model.ring_frequency(p, band, v)) for v in vtune]
    window_code = list(codes)[0]
    source, sink = model.pump_current(p, window_code)
    return {
        "corner": p.corner, "vdd": p.vdd, "rscale": rscale, "cscale": cscale,
        "ring": {"vtune_v": vtune.tolist(), "frequency_hz": rows},
        "pump": {"code": list(codes), "source_a": [float(p.pump_source_a[c]) for c in codes],
                 "sink_a": [float(p.pump_sink_a[c]) for c in codes]},
        "pump_window": {"code": window_code, "vtune_v": [0.2, p.v_m, 0.45],
                        "source_a": [source, source, source], "sink_a": [sink, sink, sink]},
        "ical_a": p.ical_a, "ical_ratio_error": p.ical_ratio_error,
        "taps": {"v_m": p.v_m, "v_a": p.v_a, "v_b": p.v_b, "v_low": p.v_low, "v_high": p.v_high,
                 "delta_v": p.delta_v, "source_ohm": p.tap_source_ohm, "precharge_ohm": p.precharge_ohm},
        "detector": {"reset_pulse_s": p.reset_pulse_s, "dead_zone_s": p.dead_zone_s},
        "divider": {"latency_s": p.divider_latency_s},
        "filter": {"r1": p.r1, "c1": p.c1, "c2": p.c2, "r3": p.r3, "c3": p.c3},
    }


# committed parameter files for the logic bench

ARRAY_FIELDS = ["ring_vtune_v", "ring_frequency_hz", "pump_source_a", "pump_sink_a",
                "window_vtune_v", "window_source_ratio", "window_sink_ratio"]


def _plain(value):
    if isinstance(value, np.ndarray):
        return [_plain(item) for item in value]
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(value) if math.isfinite(value) else None
    if isinstance(value, np.integer):
        return int(value)
    return value


def stored_fields():
    return [name for name, item in model.Parameters.__dataclass_fields__.items() if item.init and name != "sources"]


def to_dict(p):
    values = {}
    for name in stored_fields():
        values[name] = {"value": _plain(getattr(p, name)), "unit": p.unit(name), "source": p.source(name)}
    return values


def from_dict(values):
    fields = {}
    for name in stored_fields():
        if name not in values:
            raise ValueError(f"parameters lack {name!r}")
        value = values[name]["value"]
        if name in ARRAY_FIELDS:
            value = np.array([[np.nan if x is None else x for x in row] if isinstance(row, list)
                              else (np.nan if row is None else row) for row in value], dtype=float)
        fields[name] = value
    p = model.Parameters(**fields)
    p.sources = {name: values[name]["source"] for name in values}
    return p


def write(p, out_path, generator, run, note):
    document = {"generator": generator, "run": run, "note": note, "trim_k": model.TRIM_K,
                "parameters": to_dict(p)}
    Path(out_path).write_text(json.dumps(document, indent=1) + "\n")


def read(path):
    return from_dict(json.loads(Path(path).read_text())["parameters"])


def export(measurements_path, out_path):
    """Fit a corner's measurements (a JSON file of the blocks bench) and write its parameters."""
    measurements = json.loads(Path(measurements_path).read_text())
    p = from_measurements(measurements)
    run = measurements.get("run", str(measurements_path))
    write(p, out_path, "python3 -m stofrac.models.fit", f"{run} (corner {p.corner})",
          f"parameters fitted to the blocks bench at {p.corner}")
    return p


def export_nominal(corner, out_path):
    p = model.nominal(corner)
    write(p, out_path, f"python3 -m stofrac.models.fit --nominal {corner}", "none",
          "nominal parameters from the architecture's figures, not a fit to any bench")
    return p


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.models.fit")
    parser.add_argument("source", help="measurements JSON of the blocks bench, or a corner with --nominal")
    parser.add_argument("out", help="parameters JSON to write")
    parser.add_argument("--nominal", action="store_true", help="write the nominal parameters of the corner")
    args = parser.parse_args(argv)
    p = export_nominal(args.source, args.out) if args.nominal else export(args.source, args.out)
    print("\n".join(p.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
