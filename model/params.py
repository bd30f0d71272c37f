import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Parameters:
    corner: str
    source: str

    # OSCILLATOR
    inductance_h: float
    c_fixed_f: float
    c_step_f: float                  # per bank code
    c_varactor_f: list[float]        # polynomial in (vtune - vtune_centre_v), first order first
    vtune_centre_v: float
    amplitude_v: float               # differential peak

    # INJECTION
    pull_phase_rad: list[float]
    pull_rad: list[float]
    pulse_s: float

    # SAMPLERS
    sampler_offset_v: float
    sampler_skew_s: float
    slope_delay_s: float

    # PUMP AND FILTER
    pump_up_a: float
    pump_dn_a: float
    qstep_up_c: float
    qstep_dn_c: float
    idle_c: float                    # per reference cycle, positive into vtune
    r_ohm: float
    c1_f: float
    c2_f: float
    vpre_v: float

    # DIVIDER AND WIDTH DETECTOR
    divider_delay_s: float
    pfdwidth_threshold_s: float

    notes: dict = field(default_factory=dict)


# Each number field with its range. The ranges only reject values that no SKY130 corner of this design can
# give, such as a unit slip of a thousand.
LIMITS = {
    "inductance_h": (0.1e-9, 20e-9),
    "c_fixed_f": (0.0, 10e-12),
    "c_step_f": (0.0, 1e-12),
    "vtune_centre_v": (0.0, 1.9),
    "amplitude_v": (0.01, 4.0),
    "pulse_s": (1e-12, 1e-9),
    "sampler_offset_v": (-0.2, 0.2),
    "sampler_skew_s": (-200e-12, 200e-12),
    "slope_delay_s": (1e-12, 1e-9),
    "pump_up_a": (1e-6, 200e-6),
    "pump_dn_a": (1e-6, 200e-6),
    "qstep_up_c": (0.0, 100e-15),
    "qstep_dn_c": (0.0, 100e-15),
    "idle_c": (-50e-15, 50e-15),
    "r_ohm": (0.0, 1e6),
    "c1_f": (1e-12, 1e-9),
    "c2_f": (0.1e-12, 1e-9),
    "vpre_v": (0.0, 1.9),
    "divider_delay_s": (0.0, 5e-9),
    "pfdwidth_threshold_s": (1e-12, 1e-9),
}
LIST_LIMITS = {
    "c_varactor_f": (-10e-12, 10e-12),
    "pull_phase_rad": (0.0, 2 * math.pi),
    "pull_rad": (-1.0, 1.0),
}
TEXT = ("corner", "source")
FIELDS = tuple(item.name for item in dataclasses.fields(Parameters))
REQUIRED = tuple(name for name in FIELDS if name != "notes")


def _number(key, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key}: expected a number, got {type(value).__name__}")
    if not math.isfinite(value):
        raise ValueError(f"{key}: not finite ({value})")
    if not low <= value <= high:
        raise ValueError(f"{key}: {value} outside {low} to {high}")
    return float(value)


def validate(data):
    if not isinstance(data, dict):
        raise ValueError("parameters: expected a JSON object")
    unknown = sorted(set(data) - set(FIELDS))
    if unknown:
        raise ValueError(f"{unknown[0]}: unknown key")
    for key in REQUIRED:
        if key not in data:
            raise ValueError(f"{key}: missing")

    values = {}
    for key in TEXT:
        if not isinstance(data[key], str) or not data[key].strip():
            raise ValueError(f"{key}: expected a non-empty string")
        values[key] = data[key]
    for key, (low, high) in LIMITS.items():
        values[key] = _number(key, data[key], low, high)
    for key, (low, high) in LIST_LIMITS.items():
        items = data[key]
        if not isinstance(items, list) or not items:
            raise ValueError(f"{key}: expected a non-empty list")
        values[key] = [_number(f"{key}[{index}]", item, low, high) for index, item in enumerate(items)]
    notes = data.get("notes", {})
    if not isinstance(notes, dict):
        raise ValueError("notes: expected an object")
    values["notes"] = notes

    # CROSS CHECKS
    phases = values["pull_phase_rad"]
    if len(phases) < 8:
        raise ValueError(f"pull_phase_rad: {len(phases)} points, at least 8 needed")
    if len(values["pull_rad"]) != len(phases):
        raise ValueError("pull_rad: length differs from pull_phase_rad")
    if any(later <= earlier for earlier, later in zip(phases, phases[1:])) or phases[-1] >= 2 * math.pi:
        raise ValueError("pull_phase_rad: must rise strictly within [0, 2 pi)")
    if values["c_step_f"] <= 0.0:
        raise ValueError("c_step_f: must be positive (a higher code adds capacitance)")
    return Parameters(**values)


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from error
    return validate(data)


def save(parameters, path):
    data = dataclasses.asdict(validate(dataclasses.asdict(parameters)))
    Path(path).write_text(json.dumps(data, indent=2) + "\n")
