import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, replace
from pathlib import Path


class BudgetError(ValueError):
    pass


CORNERS = ("tt", "ss_cold", "ff_hot")
UNITS = 40
PLATES = (("z1", "c1"), ("z2", "c2"))

# The bottom plates sit at AC ground through their leads, so only the Z nets' wiring loads the law,
# a Z net's coupling onto its own bottom plate included.
FIRST_NETS = ("z1",)
SECOND_NETS = ("z2",)

# quad devices by threshold group, as named in the quad cell
GROUPS = {
    "main_n": ("xmn1a", "xmn1b", "xmn2a", "xmn2b"),
    "main_p": ("xmp1", "xmp2"),
    "top_n": ("xmtn1", "xmtn2"),
    "top_p": ("xmtp1", "xmtp2"),
}
P_GROUPS = ("main_p", "top_p")

# each corner term and the side fields that it moves
TERMS = {
    "quad k": ("k",),
    "quad thresholds": ("threshold",),
    "R1 terminals off VCM": ("common_mode",),
    "floors": ("floor",),
    "CFOA X ports": ("rx",),
    "W2 and VCM ports": ("port",),
    "MIM arrays": ("mim",),
    "wiring": ("wiring",),
    "CFOA Y and Z ports": ("device",),
}

_FIGURE = re.compile(r"([A-Za-z][A-Za-z0-9_]*)\s*=\s*(.*)")


def _finite(name: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"{name} is not finite: {value}")
    return value


def _positive(name: str, value) -> float:
    value = _finite(name, value)
    if value <= 0.0:
        raise BudgetError(f"{name} must be positive, got {value}")
    return value


def _not_negative(name: str, value) -> float:
    value = _finite(name, value)
    if value < 0.0:
        raise BudgetError(f"{name} must not be negative, got {value}")
    return value


@dataclass(frozen=True)
class Figures:
    source: str
    values: dict

    def __getitem__(self, name: str) -> float:
        if name not in self.values:
            raise BudgetError(f"{self.source} lacks {name}")
        return self.values[name]


def _text(path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror or error}") from None


def read_figures(path) -> Figures:
    path = Path(path)
    text = _text(path)

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.lower().startswith("error"):
            raise BudgetError(f"{path}:{number}: the run reports {line[:80]!r}")
        match = _FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            value = float(value)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {name} is {value}")
        if name in values:
            raise BudgetError(f"{path}:{number}: {name} is printed twice")
        values[name] = value
    return Figures(str(path), values)


@dataclass(frozen=True)
class Side:
    k: float
    threshold: float
    control: float
    floor: float
    rx: float
    port: float
    mim: float
    wiring: float
    device: float
    common_mode: float = 1.0

    def __post_init__(self):
        for name in ("k", "control", "floor", "mim", "common_mode"):
            _positive(name, getattr(self, name))
        for name in ("rx", "port", "wiring", "device"):
            _not_negative(name, getattr(self, name))
        _finite("threshold", self.threshold)
        if not self.quad > 0.0:
            raise BudgetError(f"the quad is off: threshold {self.threshold} V against 2 VC = {2 * self.control} V")

    @property
    def quad(self) -> float:
        return self.k * (2.0 * self.control - self.threshold) * self.common_mode

    @property
    def parallel(self) -> float:
        return 1.0 / (self.quad + self.floor)

    @property
    def resistance(self) -> float:
        return self.parallel + self.rx + self.port

    @property
    def capacitance(self) -> float:
        return self.mim + self.wiring + self.device


def f0(first: Side, second: Side) -> float:
    product = first.capacitance * second.capacitance * first.resistance * second.resistance
    return 1.0 / (2.0 * math.pi * math.sqrt(product))


def quad_sensitivity(side: Side) -> float:
    # d ln f0 / d ln G of the quad
    return 0.5 * side.quad * side.parallel**2 / side.resistance


def sensitivities(side: Side) -> dict[str, float]:
    # d ln f0 / d x for one side, x the threshold in volts and the log of every other term
    return {
        "quad k": quad_sensitivity(side),
        "quad thresholds": -0.5 * side.k * side.common_mode * side.parallel**2 / side.resistance,
        "R1 terminals off VCM": quad_sensitivity(side),
        "floors": 0.5 * side.floor * side.parallel**2 / side.resistance,
        "CFOA X ports": -0.5 * side.rx / side.resistance,
        "W2 and VCM ports": -0.5 * side.port / side.resistance,
        "MIM arrays": -0.5 * side.mim / side.capacitance,
        "wiring": -0.5 * side.wiring / side.capacitance,
        "CFOA Y and Z ports": -0.5 * side.device / side.capacitance,
    }


def log_pct(value: float, reference: float) -> float:
    return 100.0 * math.log(value / reference)


def corner_shares(typical: tuple[Side, Side], corner: tuple[Side, Side]) -> tuple[dict[str, float], float]:
    # each term alone moved to the corner, through the law, in percent of ln f0
    reference = f0(*typical)
    shares = {}
    for term, names in TERMS.items():
        moved = [replace(side, **{name: getattr(other, name) for name in names}) for side, other in zip(typical, corner)]
        shares[term] = log_pct(f0(*moved), reference)
    return shares, log_pct(f0(*corner), reference)


@dataclass(frozen=True)
class Term:
    name: str
    sensitivity: float
    spread: float

    def __post_init__(self):
        _finite(f"{self.name} sensitivity", self.sensitivity)
        _not_negative(f"{self.name} spread", self.spread)

    @property
    def contribution(self) -> float:
        return abs(self.sensitivity * self.spread)


def combine(terms) -> float:
    terms = list(terms)
    if not terms:
        raise BudgetError("no term to add")
    return math.sqrt(sum(term.contribution**2 for term in terms))


def group_spreads(sensitivity: dict[str, float], sigma: dict[str, float]) -> dict[str, float]:
    # Each device of a group takes an equal part of its group's sensitivity, since the devices of a
    # group sit at the same bias, and every device draws its own threshold.
    if set(sensitivity) != set(GROUPS) or set(sigma) != set(GROUPS):
        raise BudgetError(f"threshold groups must be {', '.join(GROUPS)}")
    result = {}
    for group, devices in GROUPS.items():
        share = _finite(f"{group} sensitivity", sensitivity[group]) / len(devices)
        spread = _not_negative(f"{group} threshold spread", sigma[group])
        result[group] = math.sqrt(len(devices)) * abs(share) * spread
    return result


def threshold_spread(sensitivity: dict[str, float], sigma: dict[str, float]) -> float:
    return math.sqrt(sum(value**2 for value in group_spreads(sensitivity, sigma).values()))


def quad_of(figures: Figures, index: int) -> tuple[float, float, float]:
    # slope k is half of dG/dVC, and the threshold is where the local line reaches zero
    control = _positive("control_v", figures["control_v"])
    step = _positive("step_v", figures["step_v"])
    middle = _positive(f"quad{index}_g_us", figures[f"quad{index}_g_us"]) * 1e-6
    low = _positive(f"quad{index}_g_low_us", figures[f"quad{index}_g_low_us"]) * 1e-6
    high = _positive(f"quad{index}_g_high_us", figures[f"quad{index}_g_high_us"]) * 1e-6
    k = (high - low) / (4.0 * step)
    if not k > 0.0:
        raise BudgetError(f"{figures.source}: quad {index} does not rise with VC ({low} S to {high} S)")
    return k, 2.0 * control - middle / k, control


def sides_of(figures: Figures, wiring: tuple[float, float]) -> tuple[Side, Side]:
    # R1 runs from W2 into X1 on C1 (Z1 also takes Y2), R2 from X2 into VCM on C2
    def side(index, port, device, capacitance, common_mode):
        k, threshold, control = quad_of(figures, index)
        return Side(
            k=k,
            threshold=threshold,
            control=control,
            floor=figures[f"floor{index}_g_us"] * 1e-6,
            rx=figures[f"rx{index}_ohm"],
            port=port,
            mim=figures[f"mim{index}_pf"] * 1e-12,
            wiring=capacitance,
            device=device * 1e-12,
            common_mode=common_mode,
        )

    common_mode = _positive("quad1_g_common_us", figures["quad1_g_common_us"]) / _positive(
        "quad1_g_us", figures["quad1_g_us"]
    )
    first = side(1, figures["rw2_ohm"], figures["z1_pf"] + figures["y2_pf"], wiring[0], common_mode)
    second = side(2, figures["rvcm_ohm"], figures["z2_pf"], wiring[1], 1.0)
    return first, second


def read_wiring(path, nets) -> float:
    # every capacitor from the nets to any other net, couplings taken as to ground
    path = Path(path)
    lines = _text(path).splitlines()
    nets = {net.lower() for net in nets}
    total = 0.0
    found = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise BudgetError(f"{path}:{number}: capacitor line {line[:80]!r} is not NAME NET NET VALUE")
        ends = {fields[1].lower(), fields[2].lower()}
        if not ends & nets or ends <= nets:
            continue
        try:
            value = float(fields[3])
        except ValueError:
            raise BudgetError(f"{path}:{number}: capacitor value {fields[3]!r} is not a number") from None
        total += _not_negative(f"{path}:{number}: {fields[0]}", value)
        found += 1
    if not found:
        raise BudgetError(f"{path}: no wiring capacitance on {', '.join(sorted(nets))}")
    return total


def mim_units(path, top, bottom) -> int:
    count = 0
    for line in _text(path).splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][0] in "Xx" and "sky130_fd_pr__cap_mim_m3_1" in fields:
            if [field.lower() for field in fields[1:3]] == [top.lower(), bottom.lower()]:
                count += 1
    return count


def spread(name: str, values) -> float:
    values = [_finite(name, value) for value in values]
    if len(values) < 2:
        raise BudgetError(f"{name}: a spread needs at least 2 samples, got {len(values)}")
    return statistics.stdev(values)


def log_spread(name: str, values) -> float:
    return spread(name, [math.log(_positive(name, value)) for value in values])


def group_sensitivities(figures: Figures) -> dict[str, float]:
    # d ln G / d |VT| of one quad, a group's threshold moved together
    middle = _positive("quad1_g_us", figures["quad1_g_us"])
    shift = _positive("shift_v", figures["shift_v"])
    result = {}
    for group in GROUPS:
        moved = _positive(f"quad1_g_{group}_us", figures[f"quad1_g_{group}_us"])
        value = (moved / middle - 1.0) / shift
        result[group] = -value if group in P_GROUPS else value
    return result


def mobility_sensitivity(figures: Figures) -> float:
    middle = _positive("quad1_g_us", figures["quad1_g_us"])
    step = _positive("mobility_step", figures["mobility_step"])
    return (_positive("quad1_g_mobility_us", figures["quad1_g_mobility_us"]) / middle - 1.0) / step


def threshold_sigmas(nominal: Figures, samples: list[Figures]) -> dict[str, float]:
    # root mean square of each device's draw about its value without mismatch, in volts
    result = {}
    for group, devices in GROUPS.items():
        draws = []
        for quad in ("xq1", "xq2"):
            for device in devices:
                name = f"{quad}_{device}_delvto_mv"
                draws += [sample[name] - nominal[name] for sample in samples]
        result[group] = 1e-3 * math.sqrt(sum(draw * draw for draw in draws) / len(draws))
    return result


@dataclass(frozen=True)
class Mismatch:
    terms: list
    predicted: float
    sampled_quads: tuple[float, float]
    predicted_quad: float
    total_sampled_quads: float
    groups: dict
    sigmas: dict


def mismatch(nominal: Figures, typical: tuple[Side, Side], samples: list[Figures], wiring) -> Mismatch:
    if len(samples) < 2:
        raise BudgetError(f"mismatch needs at least 2 samples, got {len(samples)}")
    sample_sides = [sides_of(sample, wiring) for sample in samples]
    groups = group_sensitivities(nominal)
    sigmas = threshold_sigmas(nominal, samples)
    quad_spread = threshold_spread(groups, sigmas)

    terms = []
    sampled = []
    for index, name, port in ((0, "R1", "W2 port"), (1, "R2", "VCM port")):
        side = typical[index]
        values = [pair[index] for pair in sample_sides]
        slopes = sensitivities(side)
        sampled.append(log_spread(f"{name} quad", [value.quad / value.common_mode for value in values]))
        terms += [
            Term(f"{name} quad thresholds", quad_sensitivity(side), quad_spread),
            # The kit's g5v0d10v5 cards draw only delvto in mismatch, so k has no spread, nor has the wiring.
            Term(f"{name} quad k", slopes["quad k"], 0.0),
            Term(f"{name} floor", slopes["floors"], log_spread(f"{name} floor", [value.floor for value in values])),
            Term(f"CFOA{index + 1} X port", slopes["CFOA X ports"], log_spread("rx", [value.rx for value in values])),
            Term(port, slopes["W2 and VCM ports"], log_spread(port, [value.port for value in values])),
            Term(f"C{index + 1} MIM array", slopes["MIM arrays"], log_spread("mim", [value.mim for value in values])),
            Term(f"C{index + 1} wiring", slopes["wiring"], 0.0),
            Term(
                f"C{index + 1} CFOA ports",
                slopes["CFOA Y and Z ports"],
                log_spread("device", [value.device for value in values]),
            ),
        ]
    common = [value.common_mode for value in (pair[0] for pair in sample_sides)]
    terms.insert(2, Term("R1 terminals off VCM", quad_sensitivity(typical[0]), log_spread("R1 common mode", common)))
    predicted = combine(terms)

    # the same sum with each quad's own sampled spread in place of its threshold term
    swapped = [
        Term(term.name, term.sensitivity, sampled[0 if term.name.startswith("R1") else 1])
        if term.name.endswith("quad thresholds") else term
        for term in terms
    ]
    return Mismatch(terms, predicted, tuple(sampled), quad_spread, combine(swapped), group_spreads(groups, sigmas), sigmas)


def sample_folders(folder: Path, bench: str) -> list[Path]:
    found = {}
    for path in (folder / "spec" / bench).glob("tt_sample_*"):
        suffix = path.name.removeprefix("tt_sample_")
        if suffix.isdigit():
            found[int(suffix)] = path
    if not found:
        raise BudgetError(f"{folder}: no mismatch samples of {bench}")
    numbers = sorted(found)
    if numbers != list(range(1, len(numbers) + 1)):
        raise BudgetError(f"{folder}: samples of {bench} are not numbered 1 to {len(numbers)}: {numbers}")
    return [found[number] for number in numbers]


def measured_f0(path) -> float:
    return _positive(f"{path} f0_hz", read_figures(path)["f0_hz"])


def report(corners: Path, samples: Path) -> str:
    netlist = corners / "netlists" / "bpf_core.spice"
    for top, bottom in PLATES:
        count = mim_units(netlist, top, bottom)
        if count != UNITS:
            raise BudgetError(f"{netlist}: {count} MIM units from {top} to {bottom}, the budget's arrays hold {UNITS}")
    wiring = (read_wiring(netlist, FIRST_NETS), read_wiring(netlist, SECOND_NETS))

    figures = {corner: read_figures(corners / "spec" / "budget" / corner / "run.log") for corner in CORNERS}
    sides = {corner: sides_of(figures[corner], wiring) for corner in CORNERS}
    measured = {corner: measured_f0(corners / "spec" / "ac" / corner / "post.log") for corner in CORNERS}
    typical = sides["tt"]
    lines = []

    # the terms at tt
    lines += ["Terms of the law at tt (schematic blocks, wiring from the extracted core)", ""]
    lines += ["| Term | R1 and C1 | R2 and C2 |", "|---|---|---|"]
    rows = [
        ("quad G (uS)", lambda side: 1e6 * side.quad),
        ("quad k (uS/V)", lambda side: 1e6 * side.k),
        ("quad threshold (V)", lambda side: side.threshold),
        ("floor G (uS)", lambda side: 1e6 * side.floor),
        ("X port (Ohm)", lambda side: side.rx),
        ("W2 or VCM port (Ohm)", lambda side: side.port),
        ("MIM array (pF)", lambda side: 1e12 * side.mim),
        ("wiring (pF)", lambda side: 1e12 * side.wiring),
        ("CFOA Y and Z ports (pF)", lambda side: 1e12 * side.device),
    ]
    for label, value in rows:
        lines.append(f"| {label} | {value(typical[0]):.4g} | {value(typical[1]):.4g} |")
    lines.append("")

    # sensitivities
    groups = group_sensitivities(figures["tt"])
    mobility = mobility_sensitivity(figures["tt"])
    overdrive = 2.0 * typical[0].control - typical[0].threshold
    weight = quad_sensitivity(typical[0])
    lines += ["Sensitivities of f0 to R1 at tt", ""]
    lines += ["| Term | x | d ln f0 / d x | Source | Ideal quad law |", "|---|---|---|---|---|"]
    lines.append(f"| quad k | ln k | {weight * mobility:.4f} | quad block, mobility 1% up | {weight:.4f} |")
    for group in GROUPS:
        ideal = -weight / overdrive if group.startswith("main") else 0.0
        label = group.replace("_", " ")
        lines.append(f"| {label} threshold | V | {weight * groups[group]:.4f} | quad block, threshold 5 mV up | {ideal:.4f} |")
    common = figures["tt"]["r1_common_mv"] * 1e-3
    if common != 0.0:
        per_volt = weight * math.log(typical[0].common_mode) / common
        lines.append(f"| R1 terminals off VCM | V | {per_volt:.4f} | quad block, terminals at X1 | 0 |")
    slopes = sensitivities(typical[0])
    for term in ("floors", "CFOA X ports", "W2 and VCM ports", "MIM arrays", "wiring", "CFOA Y and Z ports"):
        lines.append(f"| {term} | ln | {slopes[term]:.4f} | law | |")
    lines.append("")

    # corners
    reference = f0(*typical)
    lines += ["Corner shift of f0 from tt, 100 ln(f0 / f0 at tt), each term alone through the law", ""]
    lines += ["| Term | ss_cold | ff_hot |", "|---|---|---|"]
    results = {corner: corner_shares(typical, sides[corner]) for corner in CORNERS[1:]}
    for term in TERMS:
        lines.append(f"| {term} | " + " | ".join(f"{results[corner][0][term]:+.2f}" for corner in CORNERS[1:]) + " |")
    interaction = {corner: results[corner][1] - sum(results[corner][0].values()) for corner in CORNERS[1:]}
    lines.append("| interaction | " + " | ".join(f"{interaction[corner]:+.2f}" for corner in CORNERS[1:]) + " |")
    lines.append("| predicted | " + " | ".join(f"{results[corner][1]:+.2f}" for corner in CORNERS[1:]) + " |")
    shifts = {corner: log_pct(measured[corner], measured["tt"]) for corner in CORNERS[1:]}
    lines.append("| measured, extracted core | " + " | ".join(f"{shifts[corner]:+.2f}" for corner in CORNERS[1:]) + " |")
    lines.append(
        "| measured less predicted | "
        + " | ".join(f"{shifts[corner] - results[corner][1]:+.2f}" for corner in CORNERS[1:])
        + " |"
    )
    lines.append("")
    lines += ["| Corner | f0 of the law (Hz) | f0 measured (Hz) | 100 ln(measured / law) |", "|---|---|---|---|"]
    for corner in CORNERS:
        law = f0(*sides[corner])
        lines.append(f"| {corner} | {law:.0f} | {measured[corner]:.0f} | {log_pct(measured[corner], law):+.2f} |")
    lines.append("")

    # mismatch
    block_samples = [read_figures(path / "run.log") for path in sample_folders(samples, "budget")]
    channel = [measured_f0(path / "post.log") for path in sample_folders(samples, "ac")]
    result = mismatch(figures["tt"], typical, block_samples, wiring)
    lines += [f"Mismatch at tt, {len(block_samples)} block samples and {len(channel)} channel samples", ""]
    lines += ["| Term | d ln f0 / d ln x | sigma of ln x (%) | sigma of f0 / f0 (%) | share of variance (%) |"]
    lines.append("|---|---|---|---|---|")
    for term in result.terms:
        share = 100.0 * term.contribution**2 / result.predicted**2
        lines.append(
            f"| {term.name} | {term.sensitivity:+.4f} | {100 * term.spread:.3f} | "
            f"{100 * term.contribution:.3f} | {share:.1f} |"
        )
    measured_spread = statistics.stdev(channel) / statistics.mean(channel)
    lines.append(f"| predicted | | | {100 * result.predicted:.3f} | |")
    lines.append(f"| predicted, with each quad's sampled spread | | | {100 * result.total_sampled_quads:.3f} | |")
    lines.append(f"| measured, extracted core | | | {100 * measured_spread:.3f} | |")
    lines.append("")
    lines += ["| Threshold group | sigma of a device's threshold (mV) | sigma of ln G of a quad (%) |", "|---|---|---|"]
    for group in GROUPS:
        lines.append(
            f"| {group.replace('_', ' ')} | {1e3 * result.sigmas[group]:.2f} | {100 * result.groups[group]:.3f} |"
        )
    lines.append(f"| all, from the device thresholds | | {100 * result.predicted_quad:.3f} |")
    lines.append(f"| all, sampled, R1 and R2 | | {100 * result.sampled_quads[0]:.3f} and {100 * result.sampled_quads[1]:.3f} |")
    lines.append("")
    lines.append(f"f0 of the law at tt {reference:.0f} Hz, measured {measured['tt']:.0f} Hz.")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m piri.budget")
    parser.add_argument("corners", type=Path, help="signoff sim folder of the budget and ac benches at the corners")
    parser.add_argument("samples", type=Path, help="signoff sim folder of the same benches in mismatch at tt")
    options = parser.parse_args(arguments)
    try:
        print(report(options.corners, options.samples))
    except (BudgetError, KeyError) as error:
        sys.exit(f"budget: {error}")


if __name__ == "__main__":
    main()
