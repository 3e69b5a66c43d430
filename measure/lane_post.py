import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import prbs
from measure.energy import energy_per_bit
from measure.eye import measure_eye
from measure.raw import read_raw

DEMUX_WIDTH = 16
GUARD = 0.1  # fraction of vdd/2 that a captured level must clear
PRBS_ORDER = 7
READ_POINT = 0.75  # fraction of the ph4 cycle at which d4's decision is read
MATCH = 0.97  # agreement that the demux shift must reach
MAX_SHIFT = 12  # 4 GHz cycles searched back from a capture edge
HOLD_MARGIN = 0.3  # fraction of vdd/2 that a held d16 level must keep at a capture edge


# CAPTURE AT CLK_WORD EDGES

def clock_edges(t, clock, threshold, settle):
    """Crossings of threshold after settle, from the first falling one on."""
    above = clock > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    falling = above[index]
    keep = times > settle
    times, falling = times[keep], falling[keep]
    if not np.any(falling):
        raise ValueError(f"clk_word has no falling crossing of {threshold:.4g} V after {settle:.4g} s")
    first = int(np.argmax(falling))
    times = times[first:]
    if times.size < 2:
        raise ValueError("clk_word has fewer than two edges after settling")

    # A glitch near the threshold would add a pair of edges and shift every later word.
    if times.size >= 3:
        periods = times[2:] - times[:-2]
        typical = np.median(periods)
        shortest = np.min(np.diff(times))
        if np.any(np.abs(periods - typical) > 0.1 * typical) or shortest < 0.2 * typical:
            raise ValueError(f"clk_word edges are uneven: periods {periods.min() * 1e12:.1f} to "
                             f"{periods.max() * 1e12:.1f} ps, shortest half period {shortest * 1e12:.1f} ps")
    return times


def capture(raw, vdd, settle, guard=GUARD):
    """d16 at every clk_word edge after settle: edge times and one word per edge."""
    t = raw["time"]
    threshold = vdd / 2
    edges = clock_edges(t, raw["clk_word"], threshold, settle)

    words = np.zeros(edges.size, dtype=np.uint32)
    for n in range(DEMUX_WIDTH):
        level = np.interp(edges, t, raw[f"d16_{n}"])
        moving = np.abs(level - threshold) < guard * threshold
        if np.any(moving):
            k = int(np.argmax(moving))
            raise ValueError(f"d16_{n} is at {level[k]:.3f} V at the clk_word edge at "
                             f"{edges[k] * 1e9:.4f} ns, within {guard:.0%} of vdd/2")
        words |= (level > threshold).astype(np.uint32) << n
    return edges, words


def write_samples(path, edges, words, vdd, settle):
    path = Path(path)
    beside = path.with_suffix(".json")
    if beside == path:
        raise ValueError(f"samples file {path} must not end in .json")
    path.write_text("".join(f"{word:04x}\n" for word in words))
    beside.write_text(json.dumps({"edge_times": [float(time) for time in edges],
                                  "first_edge": "falling",
                                  "vdd": vdd,
                                  "settle": settle}, indent=1) + "\n")
    return beside


def read_samples(path):
    path = Path(path)
    beside = path.with_suffix(".json")
    for name in (path, beside):
        if not name.is_file():
            raise FileNotFoundError(f"samples file not found: {name}")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if len(text) != 4:
            raise ValueError(f"{path}:{number}: expected four hex digits, got {line!r}")
        try:
            words.append(int(text, 16))
        except ValueError:
            raise ValueError(f"{path}:{number}: expected four hex digits, got {line!r}") from None
    record = json.loads(beside.read_text())
    if not isinstance(record, dict) or "edge_times" not in record:
        raise ValueError(f"{beside} holds no edge_times")
    edges = np.array(record["edge_times"], dtype=float)
    if edges.size != len(words) or edges.size == 0:
        raise ValueError(f"{path} holds {len(words)} words but {beside} holds {edges.size} edge times")
    return edges, np.array(words, dtype=np.uint32)


# D16 HELD AT THE CAPTURE EDGES

@dataclass
class Hold:
    checked: int
    flipped: int
    worst_margin: float  # V, least distance from vdd/2 on the driven side (negative for a flip)
    lowest_high: float  # V
    highest_low: float  # V

    def lines(self):
        return [f"d16_flipped_samples = {self.flipped}",
                f"d16_samples_checked = {self.checked}",
                f"d16_worst_margin_mv = {self.worst_margin * 1e3:.1f}",
                f"d16_lowest_high_v = {self.lowest_high:.4f}",
                f"d16_highest_low_v = {self.highest_low:.4f}"]


def falling_edges(t, wave, threshold):
    above = wave > threshold
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def held_levels(t, clk_2g, d16, capture_edges, vdd, margin=HOLD_MARGIN):
    """Every d16 bit at every capture edge against the level its stage drove last.

    deser_1to2 takes all sixteen bits on both clk_word edges. The output stage drives while clk_2g is high,
    so the level it drove last is d16 at the last clk_2g fall before the edge. A sample is flipped when it
    lies on the other side of vdd/2, or within margin of vdd/2 on the same side, and a stage that left
    its own level within that margin counts as flipped too.
    """
    t = np.asarray(t, dtype=float)
    clk_2g = np.asarray(clk_2g, dtype=float)
    capture_edges = np.asarray(capture_edges, dtype=float)
    threshold = vdd / 2
    if clk_2g.shape != t.shape or any(np.shape(wave) != t.shape for wave in d16):
        raise ValueError("clk_2g and d16 must match the time vector in length")
    if len(d16) != DEMUX_WIDTH:
        raise ValueError(f"expected {DEMUX_WIDTH} d16 waves, got {len(d16)}")
    if capture_edges.size == 0:
        raise ValueError("no capture edges")

    falls = falling_edges(t, clk_2g, threshold)
    if falls.size < 2:
        raise ValueError("clk_2g has fewer than two falling edges")
    period = np.median(np.diff(falls))
    last = np.searchsorted(falls, capture_edges, side="right") - 1
    if np.any(last < 0) or np.any(capture_edges - falls[np.maximum(last, 0)] > period):
        k = int(np.argmax((last < 0) | (capture_edges - falls[np.maximum(last, 0)] > period)))
        raise ValueError(f"no clk_2g fall in the {period * 1e12:.0f} ps before the capture edge at "
                         f"{capture_edges[k] * 1e9:.4f} ns")
    driven_at = falls[last]

    margins, highs, lows = [], [], []
    for wave in d16:
        driven = np.interp(driven_at, t, wave) - threshold
        held = np.interp(capture_edges, t, wave)
        side = np.where(driven > 0, 1.0, -1.0)
        margins.append(np.minimum((held - threshold) * side, np.abs(driven)))
        highs.append(held[side > 0])
        lows.append(held[side < 0])
    margins = np.concatenate(margins)
    highs, lows = np.concatenate(highs), np.concatenate(lows)
    return Hold(int(margins.size), int(np.count_nonzero(margins < margin * threshold)), float(margins.min()),
                float(highs.min()) if highs.size else float("nan"),
                float(lows.max()) if lows.size else float("nan"))


# DEMUX LATENCY FROM THE WAVEFORMS

@dataclass
class Latency:
    value: float  # s, mean over the matched captures
    low: float
    high: float
    shift: int  # whole ph4 cycles between the matched edge and the capture's anchor edge
    agreement: float
    matched: int


def rising_edges(t, wave, threshold):
    below = wave < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def regular_tail(edges, name):
    """Edges from the end of the last irregular period on, so start-up runts drop out."""
    if edges.size < 3:
        raise ValueError(f"{name} has fewer than three rising edges")
    periods = np.diff(edges)
    typical = np.median(periods)
    irregular = np.flatnonzero(np.abs(periods - typical) > 0.1 * typical)
    start = int(irregular[-1]) + 1 if irregular.size else 0
    if edges.size - start < 3:
        raise ValueError(f"{name} has no regular run of rising edges at the end")
    return edges[start:], typical


def demux_latency(t, ph4, d4, capture_edges, first_bits, threshold,
                  read_point=READ_POINT, match=MATCH, max_shift=MAX_SHIFT, guard=GUARD):
    """Time from the ph4 edge whose d4 decision d16_0 carries to the clk_word edge that captures it.

    d4 is read read_point of a cycle after each ph4 rising edge, and the shift in whole
    cycles that makes d16_0 at every capture edge equal d4's decision is searched.
    """
    t = np.asarray(t, dtype=float)
    ph4 = np.asarray(ph4, dtype=float)
    d4 = np.asarray(d4, dtype=float)
    capture_edges = np.asarray(capture_edges, dtype=float)
    first_bits = np.asarray(first_bits).astype(int)
    if ph4.shape != t.shape or d4.shape != t.shape:
        raise ValueError("ph4 and d4 must match the time vector in length")
    if capture_edges.shape != first_bits.shape or capture_edges.size == 0:
        raise ValueError("capture edges and d16_0 values must be equal in number and not empty")
    if not (np.all(np.isfinite(ph4)) and np.all(np.isfinite(d4))):
        raise ValueError("ph4 or d4 holds NaN or infinite values")

    # DECISIONS OF SAMPLER 4
    edges, period = regular_tail(rising_edges(t, ph4, threshold), "ph4")
    level = np.interp(edges + read_point * period, t, d4)
    decided = np.abs(level - threshold) >= guard * threshold
    decisions = (level > threshold).astype(int)
    if np.count_nonzero(decided) < 0.9 * edges.size:
        raise ValueError(f"d4 is within {guard:.0%} of vdd/2 at {np.count_nonzero(~decided)} of "
                         f"{edges.size} read points")

    # ANCHOR EDGES
    # Rising and falling clk_word edges can sit on either side of a ph4 edge (24 ps apart at ss with doubled
    # wire loads), so each capture is tied to the ph4 edge nearest to it less the mean offset, not to the
    # last edge before it.
    after_first = capture_edges >= edges[0]
    if not np.any(after_first):
        raise ValueError("every capture edge comes before the regular ph4 edges")
    last = np.searchsorted(edges, capture_edges[after_first], side="right") - 1
    turns = np.exp(2j * np.pi * (capture_edges[after_first] - edges[last]) / period)
    offset = (np.angle(np.mean(turns)) / (2 * np.pi) * period) % period
    anchor = np.clip(np.rint((capture_edges - offset - edges[0]) / period).astype(int), -1, edges.size)
    inside_run = (anchor >= 0) & (anchor < edges.size)
    inside_run[inside_run] &= np.abs(capture_edges[inside_run] - offset - edges[anchor[inside_run]]) < period / 4

    # SHIFT
    def usable(shift):
        source = anchor - shift
        inside = inside_run & (source >= 0)
        inside[inside] &= decided[source[inside]]
        return source, inside

    scores = []
    for shift in range(max_shift + 1):
        source, inside = usable(shift)
        count = np.count_nonzero(inside)
        agreement = np.mean(decisions[source[inside]] == first_bits[inside]) if count else 0.0
        scores.append((agreement, count, shift))
    ranked = sorted(scores, reverse=True)
    agreement, count, shift = ranked[0]
    if count < 8:
        raise ValueError(f"only {count} captures fall after regular ph4 edges")
    if agreement < match:
        raise ValueError(f"d16_0 matches d4 at best for {agreement:.0%} of {count} captures "
                         f"(shift {shift}), short of {match:.0%}")
    if ranked[1][0] >= match:
        raise ValueError(f"d16_0 matches d4 at shifts {shift} and {ranked[1][2]} alike, so the latency is ambiguous")

    # LATENCY OF THE MATCHED CAPTURES
    source, inside = usable(shift)
    inside[inside] &= decisions[source[inside]] == first_bits[inside]
    delays = capture_edges[inside] - edges[source[inside]]
    return Latency(float(np.mean(delays)), float(np.min(delays)), float(np.max(delays)),
                   shift, float(agreement), int(delays.size))


# REPLAYED WORDS

@dataclass
class Word:
    count: int
    data: int
    phase: int  # selected sample s, 0..3

    def bits(self):
        return [(self.data >> j) & 1 for j in range(self.count)]

    def positions(self):
        """Sample position of each bit in its word, -1 being the previous word's 31."""
        return [4 * (j + 8 - self.count) + self.phase for j in range(self.count)]


def read_replay(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"replay output not found: {path}")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            count, data, phase = int(fields[0], 10), int(fields[1], 16), int(fields[2], 10)
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: expected '<count> <hex data> <s>', got {line!r}") from None
        if len(fields) != 3 or not 0 <= count <= 9 or not 0 <= phase <= 3:
            raise ValueError(f"{path}:{number}: expected '<count> <hex data> <s>', got {line!r}")
        words.append(Word(count, data, phase))
    if not words:
        raise ValueError(f"{path}: no words")
    return words


def read_transmitted(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"transmitted pattern not found: {path}")
    pattern = json.loads(path.read_text())
    if not isinstance(pattern, dict):
        raise ValueError(f"{path}: expected an object with ui, bits and t0")
    missing = {"ui", "bits", "t0"} - set(pattern)
    if missing:
        raise ValueError(f"{path}: missing {sorted(missing)}")
    ui = float(pattern["ui"])
    if not ui > 0:
        raise ValueError(f"{path}: UI is {ui}")
    return ui, np.array(pattern["bits"], dtype=np.uint8), float(pattern["t0"])


def compared_bits(words, skip_words):
    """The bits of the words after skip_words, each with its word index and position."""
    if not 0 <= skip_words < len(words):
        raise ValueError(f"cannot skip {skip_words} of {len(words)} words")
    bits, origin = [], []
    for index in range(skip_words, len(words)):
        word = words[index]
        if word.count not in (7, 8, 9):
            raise ValueError(f"word {index} carries {word.count} bits, not 7, 8 or 9")
        bits += word.bits()
        origin += [(index, position) for position in word.positions()]
    return np.array(bits, dtype=np.uint8), origin


def _sample_address(word_index, position, lag):
    """Samples line and d16 bit of a bit at `position` of replayed word `word_index`."""
    return 2 * (word_index + lag) + position // DEMUX_WIDTH, position % DEMUX_WIDTH


def word_lag(samples, bits, origin):
    """Offset between replayed words and captured word pairs that explains the bits best.

    The replay may write words during reset or behind a pipeline, so its first line
    is matched to the captures rather than assumed.
    """
    word_indices = np.array([index for index, _ in origin])
    positions = np.array([position for _, position in origin])
    best_lag, best_agreement = None, -1.0
    lowest = -int(word_indices.min()) - 1
    highest = samples.size // 2 - int(word_indices.min())
    for lag in range(lowest, highest + 1):
        lines, bit = _sample_address(word_indices, positions, lag)
        if lines.min() < 0 or lines.max() >= samples.size:
            continue
        captured = (samples[lines] >> bit.astype(np.uint32)) & 1
        agreement = np.mean(captured == bits)
        if agreement > best_agreement:
            best_lag, best_agreement = lag, agreement
    if best_lag is None:
        raise ValueError("replayed words reach beyond the captured samples at every offset")
    if best_agreement < 0.9:
        raise ValueError(f"replayed words match the captured samples at best for "
                         f"{best_agreement:.0%} of the bits")
    return best_lag, best_agreement


# FIGURES

@dataclass
class LaneFigures:
    prbs_errors: int
    prbs_bits: int
    eye: object
    energy: object
    window: tuple  # s, eye window at the sampler inputs
    energy_window: tuple  # s, whole clk_word cycles over the compared words
    word_lag: int
    channel_delay: float  # s, first eye centre less its bit centre at the transmitter
    latency: Latency
    hold: Hold

    def lines(self):
        lines = [f"prbs_errors = {self.prbs_errors}",
                 f"prbs_bits = {self.prbs_bits}",
                 f"eye_width_ui = {self.eye.width_ui:.4f}",
                 f"eye_height_mv = {self.eye.height * 1e3:.2f}",
                 f"energy_pj_per_bit = {self.energy.pj_per_bit:.4f}"]
        for name, power in self.energy.power_mw.items():
            lines.append(f"power_{name}_mw = {power:.4g}")
        lines.append(f"demux_latency_ps = {self.latency.value * 1e12:.1f}")
        return lines + self.hold.lines()

    def record(self):
        return {"prbs_errors": self.prbs_errors,
                "prbs_bits": self.prbs_bits,
                "eye_width_ui": self.eye.width_ui,
                "eye_height_mv": self.eye.height * 1e3,
                "energy_pj_per_bit": self.energy.pj_per_bit,
                "power_mw": self.energy.power_mw,
                "demux_latency_ps": self.latency.value * 1e12,
                "d16_flipped_samples": self.hold.flipped,
                "d16_samples_checked": self.hold.checked,
                "d16_worst_margin_mv": self.hold.worst_margin * 1e3,
                "ui_s": self.eye.ui,
                "eye_lag": self.eye.lag,
                "eye_bits": int(self.eye.centres.size),
                "eye_centres_s": [float(centre) for centre in self.eye.centres],
                "window_s": list(self.window),
                "energy_window_s": list(self.energy_window)}


def supply_currents(raw):
    names = [name for name in raw.bare_names() if name.lower().startswith("i_")]
    if not names:
        raise ValueError("raw file holds no supply current vector i_*")
    return names


def lane_figures(raw_path, bits_path, transmitted_path, samples_path, vdd, skip_words):
    raw = read_raw(raw_path)
    ui, transmitted, start = read_transmitted(transmitted_path)
    edges, samples = read_samples(samples_path)
    words = read_replay(bits_path)
    t = raw["time"]

    # DEMUX LATENCY
    latency = demux_latency(t, raw["ph4"], raw["d4"], edges, samples & 1, vdd / 2)

    # D16 HELD AT THE CAPTURE EDGES
    hold = held_levels(t, raw["clk_2g"], [raw[f"d16_{n}"] for n in range(DEMUX_WIDTH)], edges, vdd)

    # PRBS
    bits, origin = compared_bits(words, skip_words)
    errors, compared = prbs.check(bits, PRBS_ORDER)
    compared_slice = slice(PRBS_ORDER, PRBS_ORDER + compared)

    # SAMPLE TIMES OF THE COMPARED BITS
    lag, _ = word_lag(samples, bits, origin)
    times = []
    for index, position in origin[compared_slice]:
        line, bit = _sample_address(index, position, lag)
        times.append(edges[line] - latency.value + bit * ui / 4)
    window = (min(times) - ui / 2, max(times) + ui / 2)

    # EYE AT THE SAMPLER INPUTS
    eye = measure_eye(t, raw["vin"], ui, transmitted, *window)
    channel_delay = eye.centres[0] - (start + (eye.lag + 0.5) * ui)

    # ENERGY OVER WHOLE CLK_WORD CYCLES
    first_word = origin[compared_slice][0][0]
    last_word = origin[compared_slice][-1][0]
    start_line = 2 * (first_word + lag)
    stop_line = 2 * (last_word + lag + 1)
    if stop_line >= edges.size:
        raise ValueError("no clk_word edge after the last compared word")
    energy_window = (edges[start_line], edges[stop_line])
    supplies = {name[2:]: (vdd, raw[name]) for name in supply_currents(raw)}
    energy = energy_per_bit(t, supplies, *energy_window, ui)

    return LaneFigures(errors, compared, eye, energy, window, energy_window, lag, channel_delay, latency, hold)


# COMMAND LINE

def _samples_command(arguments):
    raw = read_raw(arguments.raw)
    edges, words = capture(raw, arguments.vdd, arguments.settle, arguments.guard)
    beside = write_samples(arguments.out, edges, words, arguments.vdd, arguments.settle)
    print(f"captured {edges.size} clk_word edges from {edges[0] * 1e9:.4f} ns "
          f"into {arguments.out} and {beside}", file=sys.stderr)


def _figures_command(arguments):
    figures = lane_figures(arguments.raw, arguments.bits, arguments.tx, arguments.samples,
                           arguments.vdd, arguments.skip_words)
    eye, latency, energy = figures.eye, figures.latency, figures.energy
    print(f"eye window {figures.window[0] * 1e9:.4f} .. {figures.window[1] * 1e9:.4f} ns, "
          f"{eye.centres.size} bits, label lag {eye.lag}, sign agreement {eye.agreement:.3f}, "
          f"delay from the transmitter {figures.channel_delay * 1e12:.1f} ps, "
          f"replay word lag {figures.word_lag}", file=sys.stderr)
    print(f"demux latency {latency.low * 1e12:.1f} .. {latency.high * 1e12:.1f} ps over {latency.matched} "
          f"captures, {latency.shift} ph4 cycles back, agreement {latency.agreement:.3f}", file=sys.stderr)
    hold = figures.hold
    print(f"d16 at the capture edges: {hold.flipped} of {hold.checked} samples flipped, worst margin "
          f"{hold.worst_margin * 1e3:.1f} mV, held highs down to {hold.lowest_high:.3f} V, held lows up to "
          f"{hold.highest_low:.3f} V", file=sys.stderr)
    for name in energy.absorbing:
        print(f"supply {name} absorbs {-energy.power_mw[name] * 1e6:.3g} nW on average, within the floor "
              f"of {energy.floor_mw * 1e6:.3g} nW", file=sys.stderr)
    for line in figures.lines():
        print(line)
    if arguments.json:
        Path(arguments.json).write_text(json.dumps(figures.record(), indent=1) + "\n")
    if arguments.plot:
        from measure.plots import draw_eye
        draw_eye(figures.eye, arguments.plot)


def held_of(raw, vdd, settle):
    """held_levels at every clk_word edge after settle, for a run that has no replay."""
    t = raw["time"]
    edges = clock_edges(t, raw["clk_word"], vdd / 2, settle)
    return held_levels(t, raw["clk_2g"], [raw[f"d16_{n}"] for n in range(DEMUX_WIDTH)], edges, vdd)


def _held_command(arguments):
    hold = held_of(read_raw(arguments.raw), arguments.vdd, arguments.settle)
    print(f"d16 at the capture edges: {hold.flipped} of {hold.checked} samples flipped, worst margin "
          f"{hold.worst_margin * 1e3:.1f} mV, held highs down to {hold.lowest_high:.3f} V, held lows up to "
          f"{hold.highest_low:.3f} V", file=sys.stderr)
    for line in hold.lines():
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.lane_post")
    commands = parser.add_subparsers(dest="command", required=True)

    samples = commands.add_parser("samples", help="d16 at every clk_word edge after settling")
    samples.add_argument("raw")
    samples.add_argument("out")
    samples.add_argument("--vdd", type=float, required=True, help="V")
    samples.add_argument("--settle", type=float, required=True, help="s")
    samples.add_argument("--guard", type=float, default=GUARD, help="fraction of vdd/2")
    samples.set_defaults(run=_samples_command)

    figures = commands.add_parser("figures", help="PRBS, eye and energy of a lane run")
    figures.add_argument("raw")
    figures.add_argument("bits", help="replay output, one word a line")
    figures.add_argument("tx", help="JSON with ui, bits and t0 of the victim")
    figures.add_argument("--samples", required=True, help="samples file written by 'samples'")
    figures.add_argument("--vdd", type=float, required=True, help="V")
    figures.add_argument("--skip-words", type=int, required=True)
    figures.add_argument("--json", help="figures and windows for the step comparison")
    figures.add_argument("--plot", help="PNG of the eye")
    figures.set_defaults(run=_figures_command)

    held = commands.add_parser("held", help="d16 held at every clk_word edge after settling, alone")
    held.add_argument("raw")
    held.add_argument("--vdd", type=float, required=True, help="V")
    held.add_argument("--settle", type=float, required=True, help="s")
    held.set_defaults(run=_held_command)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ValueError, OSError) as error:
        print(f"lane_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
