from collections import OrderedDict

import numpy as np
from scipy import fft
from scipy.signal import fftconvolve

from model import pi as pi_model
from model import sampler as sampler_model
from model.pulses import edge_taps, levels_on_grid, step_response, windowed
from model.stimulus import NOISE_STREAM, lane_neighbours, stream

GRID = 32                    # grid points a UI
ORIGIN_UI = 64               # t = 0 sits this far into the grid
FFT_SIZE = 1 << 15
MARGIN_UI = 2                # kept ahead of a half word in its chunk
PAD_UI = 16                  # a chunk's reach past its own span
NOISE_BLOCK = 1536           # words a noise draw, a whole number of blocks of three
CACHED_CHUNKS = 3
HALF = 16
SAMPLES = 32
BLOCK_WORDS = 3              # words that can be sampled before the logic has seen the first of them


class Channel:
    """What every link at one corner shares: the edge responses of the victim and both neighbours on
    the model's grid, after the sampling window, and the neighbours' crosstalk.

    The neighbours send the lane's patterns at the receiver's reference rate, from 0.37 and
    0.71 UI after `reference` (the victim's first edge where it matters, t = 0 otherwise), so
    their crosstalk repeats exactly on the grid and is made once. At
    an offset, or with another wake phase, their phase against the victim's data differs,
    which sweeps the crosstalk over the eye.
    """

    def __init__(self, params, samplers=None, crosstalk=True, grid=GRID, reference=0.0):
        self.ui = params.ui
        self.grid = grid
        self.dt = self.ui / grid
        self.origin = ORIGIN_UI * grid
        self.margin = MARGIN_UI * grid
        self.pad = PAD_UI * grid
        self.samplers = samplers if samplers is not None else sampler_model.from_params(params)

        # EDGE RESPONSES ON THE GRID
        window = self.samplers.aperture_window(self.dt)
        pulse = params.pulse
        self.taps = {name: edge_taps(windowed(step_response(wave, pulse.dt, self.ui, self.dt), window))
                     for name, wave in (("v", pulse.victim), ("a", pulse.fext), ("b", pulse.next))}
        self.length = len(self.taps["v"])
        self.fft_size = FFT_SIZE
        while self.fft_size < 4 * (self.length + self.pad):
            self.fft_size *= 2
        self.chunk = self.fft_size - (self.length - 1) - self.pad
        self.victim_spectrum = fft.rfft(self.taps["v"].astype(np.float32), self.fft_size)

        # NEIGHBOURS
        self.crosstalk = []
        if crosstalk:
            for neighbour in lane_neighbours(self.ui, reference):
                points = neighbour.pattern.size * grid
                x = self.neighbour_levels(neighbour, self.origin - (self.length - 1), points + self.length - 1)
                period = fftconvolve(x, self.taps[neighbour.name], mode="valid")
                repeats = int(np.ceil((self.chunk + self.pad) / points)) + 1
                self.crosstalk.append((points, np.tile(period, repeats)))

    def neighbour_levels(self, neighbour, start, count):
        first = int(np.floor(((start - 1 - self.origin) * self.dt - neighbour.start) / neighbour.period)) - 1
        last = int(np.ceil(((start + count - self.origin) * self.dt - neighbour.start) / neighbour.period)) + 1
        times, levels = neighbour.levels(first, last)
        before = neighbour.pattern[(first - 1) % neighbour.pattern.size]
        return levels_on_grid(times / self.dt + self.origin, levels, before, start, count)

    def crosstalk_at(self, start, count):
        """Sum of both neighbours' crosstalk on grid points start .. start + count - 1."""
        total = np.zeros(count)
        for points, tiled in self.crosstalk:
            offset = (start - self.origin) % points
            total += tiled[offset:offset + count]
        return total


class Link:
    """Transmitter, channel with both neighbours, and the eight samplers.

    The wave at the sampler inputs is made in chunks on a grid of UI/32 with the sampling window
    already applied, and read between grid points by linear interpolation. Random jitter is
    drawn per transmitter edge and sampler noise per sample (word, index), so the samples do not
    depend on the codes that chose their instants. Words and halves must be asked for in time
    order, because each PI code is unwrapped against the last one seen.
    """

    def __init__(self, params, transmitter, pi_table=None, samplers=None, crosstalk=True,
                 noise_seed=None, trims=None, channel=None):
        self.channel = channel if channel is not None else Channel(params, samplers, crosstalk)
        for name in ("ui", "grid", "dt", "origin", "margin", "pad", "length", "fft_size", "chunk"):
            setattr(self, name, getattr(self.channel, name))
        self.transmitter = transmitter
        self.pi = pi_table if pi_table is not None else pi_model.from_params(params)
        self.samplers = samplers if samplers is not None else self.channel.samplers
        if self.samplers.aperture != self.channel.samplers.aperture:
            raise ValueError("a link's samplers must have the aperture its channel was made with")
        self.seed = transmitter.seed if noise_seed is None else noise_seed
        if abs(transmitter.ui - self.ui) > 1e-6 * self.ui:
            raise ValueError("transmitter and params disagree on the UI")

        # VICTIM EDGES
        self.edge_positions = transmitter.edges / self.dt + self.origin
        self.level_after_edge = np.append(transmitter.levels, 0.0)

        # SAMPLE INSTANTS
        self._instant_tables()
        self.set_trims([sampler_model.NO_TRIM] * sampler_model.SAMPLERS if trims is None else trims)

        self._chunks = OrderedDict()
        self._noise_block = None
        self._noise = None
        self._pi_units = None

    # WAVE IN CHUNKS
    def _victim_levels(self, start, count):
        positions = self.edge_positions
        first = int(np.searchsorted(positions, start - 1, side="left"))
        last = int(np.searchsorted(positions, start + count, side="left"))
        before = self.level_after_edge[first - 1] if first > 0 else 0.0
        return levels_on_grid(positions[first:last], self.level_after_edge[first:last], before, start, count)

    def wave(self, start, count):
        """Wave at the sampler inputs, after the sampling window, on grid points start .. start + count - 1."""
        channel = self.channel
        parts = []
        done = 0
        while done < count:
            take = min(self.chunk + self.pad, count - done)
            lo = start + done - (self.length - 1)
            spectrum = fft.rfft(self._victim_levels(lo, self.fft_size).astype(np.float32)) * channel.victim_spectrum
            part = fft.irfft(spectrum, self.fft_size)[self.length - 1:self.length - 1 + take].astype(float)
            parts.append(part + channel.crosstalk_at(start + done, take))
            done += take
        return np.concatenate(parts)

    def _chunk(self, index):
        values = self._chunks.get(index)
        if values is None:
            values = self.wave(index * self.chunk, self.chunk + self.pad)
            self._chunks[index] = values
            if len(self._chunks) > CACHED_CHUNKS:
                self._chunks.popitem(last=False)
        return values

    def noise_block(self, block):
        """Sampler noise in V of words block * NOISE_BLOCK onward, one row of 32 samples a word."""
        if block != self._noise_block:
            draws = stream(self.seed, NOISE_STREAM, block).standard_normal((NOISE_BLOCK, SAMPLES))
            self._noise = self.samplers.noise * draws
            self._noise_block = block
        return self._noise

    def _noise_rows(self, word, words):
        """Noise of the samples of `words` words from `word` on, as halves (2 words rows of 16)."""
        block = word // NOISE_BLOCK
        if (word + words - 1) // NOISE_BLOCK != block:
            return np.concatenate([self._noise_rows(single, 1) for single in range(word, word + words)])
        first = word - block * NOISE_BLOCK
        return self.noise_block(block)[first:first + words].reshape(2 * words, HALF)

    # SAMPLE INSTANTS
    def _instant_tables(self):
        """Grid position of sample n = 4a + k of a half word at PI k's code, less the half's start.

        PI k is a turn (2 UI) later for every 128 codes of its own. Samples with a even are taken
        on a complement edge.
        """
        k = np.arange(pi_model.PI_COUNT)[:, None, None]
        code = np.arange(pi_model.CODES)[None, :, None]
        a = np.arange(4)[None, None, :]
        error = (self.pi.error_of(k, code) + self.samplers.sampling_delay
                 + (a % 2 == 0) * self.pi.complement_error_of(k, code))
        values = self.grid / 4 * (4 * a + k) + (code - 16 * k) * self.grid / 64 + error / self.dt
        if values.min() < -self.margin or values.max() + 2 * self.grid >= self.pad - self.margin - 1:
            raise ValueError("the PI table and sampling delay put a sample too far from its place to model")
        self.instants = values
        self.whole = np.floor(values).astype(np.int64)
        self.fraction = values - self.whole

        # PI 0 at code c, PI k at c + 16k
        turn = 2 * self.grid
        sample = np.arange(HALF)
        k, a = sample % 4, sample // 4
        codes = np.arange(pi_model.CODES)[:, None] + 16 * k[None, :]
        self.fast_whole = self.whole[k[None, :], codes % 128, a[None, :]] + turn * (codes // 128)
        self.fast_fraction = self.fraction[k[None, :], codes % 128, a[None, :]]

    def set_trims(self, trims):
        trips = self.samplers.trip_points(trims)
        self.trims = [int(code) for code in trims]
        self._trips = trips[(np.arange(HALF) + 4) % 8]

    def _sample(self, word, bases, whole, fraction):
        """Bits of consecutive halves from `word` on: one row of whole and fraction per half."""
        bases = np.asarray(bases, dtype=np.int64)
        index = (int(bases[0]) - self.margin) // self.chunk
        local = bases - index * self.chunk
        if local[-1] >= self.chunk + self.margin:
            # The block runs past this chunk's reach, so it is taken a half at a time.
            return np.array([self._sample_half(word + row // 2, row % 2, int(bases[row]), whole[row], fraction[row])
                             for row in range(len(bases))])
        wave = self._chunk(index)
        at = whole + local[:, None]
        low = wave[at]
        value = low + fraction * (wave[at + 1] - low) + self._noise_rows(word, len(bases) // 2)
        return np.packbits(value > self._trips, axis=1, bitorder="little").view("<u2")[:, 0]

    # INTERFACE FOR A LOGIC BENCH
    def half(self, word, half, codes, trims=None):
        """d16 of one half of word `word` (half 0 early, 1 late): bit n is sample n of the half.

        codes are the four PI codes in effect for that half and trims the eight sampler trims.
        """
        if trims is not None and [int(code) for code in trims] != self.trims:
            self.set_trims(trims)
        codes = [int(code) for code in codes]
        if len(codes) != pi_model.PI_COUNT or any(not 0 <= code < 128 for code in codes):
            raise ValueError(f"four PI codes 0..127 are needed, got {codes}")
        if self._pi_units is None:
            self._pi_units = [codes[0]] + [unwrap(codes[0] + 16 * k, codes[k]) for k in range(1, 4)]
        else:
            self._pi_units = [unwrap(units, code) for units, code in zip(self._pi_units, codes)]
        turns = [units // 128 for units in self._pi_units]
        turn = 2 * self.grid
        base = self.origin + 8 * self.grid * word + 4 * self.grid * half + turn * turns[0]
        sample = np.arange(HALF)
        k, a = sample % 4, sample // 4
        pi_codes = np.array(codes)[k]
        whole = self.whole[k, pi_codes, a] + turn * (np.array(turns)[k] - turns[0])
        fraction = self.fraction[k, pi_codes, a]
        return int(self._sample_half(word, half, base, whole, fraction))

    def _sample_half(self, word, half, base, whole, fraction):
        index = (base - self.margin) // self.chunk
        wave = self._chunk(index)
        at = whole + (base - index * self.chunk)
        low = wave[at]
        value = low + fraction * (wave[at + 1] - low) + self._noise_rows(word, 1)[half]
        return np.packbits(value > self._trips, bitorder="little").view("<u2")[0]

    # FAST PATH FOR THE MODEL'S OWN LOOP
    def words(self, word, units):
        """32-bit samples of consecutive words from `word` on when every PI k holds c + 16k.

        units holds the unwrapped PI 0 code of each half in time order (early and late of each
        word): code units mod 128, one turn of 2 UI for every 128.
        """
        bases = [self.origin + 8 * self.grid * word + 4 * self.grid * half + 2 * self.grid * (value >> 7)
                 for half, value in enumerate(units)]
        rows = [value & 127 for value in units]
        halves = self._sample(word, bases, self.fast_whole[rows], self.fast_fraction[rows])
        return [int(halves[2 * w]) | int(halves[2 * w + 1]) << 16 for w in range(len(units) // 2)]

    # INSTANTS FOR ANALYSIS
    def sample_times(self, word, position, early_units, late_units):
        """Instant in s of sample `position` (-1 is the last word's 31) of each word, given the
        unwrapped PI 0 codes of every word's halves."""
        word = np.asarray(word, dtype=np.int64)
        position = np.asarray(position, dtype=np.int64)
        early_units = np.asarray(early_units, dtype=np.int64)
        late_units = np.asarray(late_units, dtype=np.int64)
        word = np.where(position < 0, word - 1, word)
        position = np.where(position < 0, position + SAMPLES, position)
        half = position // HALF
        n = position % HALF
        k, a = n % 4, n // 4
        units = np.where(half == 0, early_units[word], late_units[word]) + 16 * k
        code, turns = units % 128, units // 128
        grid = (self.origin + 8 * self.grid * word + 4 * self.grid * half + 2 * self.grid * turns
                + self.instants[k, code, a])
        return (grid - self.origin) * self.dt


def unwrap(units, code):
    """The unwrapped code nearest `units` whose low 7 bits are `code`."""
    return units + ((code - units + 64) & 127) - 64


class Bank:
    """Samples a block of words for several links at once, all at the same word index.

    Each link's current chunk and noise block are kept in one row of shared arrays, so that the
    samples of every link come from one gather. The values are the same as each link's own.
    """

    def __init__(self, links):
        self.links = list(links)
        first = self.links[0]
        if any(link.grid != first.grid or link.chunk != first.chunk for link in self.links):
            raise ValueError("links in one bank must share the grid and chunk size")
        self.grid, self.chunk, self.margin, self.origin = first.grid, first.chunk, first.margin, first.origin
        self.wave = np.zeros((len(self.links), first.chunk + first.pad))
        self.index = np.full(len(self.links), np.iinfo(np.int64).min)
        self.whole = np.concatenate([link.fast_whole for link in self.links])
        self.fraction = np.concatenate([link.fast_fraction for link in self.links])
        self.table_offset = np.arange(len(self.links)) * pi_model.CODES
        self.half_start = self.origin + 4 * self.grid * np.arange(2 * BLOCK_WORDS)
        self.refresh_trips()
        self.noise = np.zeros((len(self.links), NOISE_BLOCK, SAMPLES))
        self.noise_block = None

    def refresh_trips(self):
        """Takes the links' trip points again, after a change of trims."""
        self.trips = np.array([link._trips for link in self.links])

    def words(self, word, lanes, units):
        """Samples of the words from `word` on for the links numbered in lanes.

        units[l] holds the unwrapped PI 0 code of each half, in time order, for as many halves
        as the words asked for. Returns one row of 32-bit words a lane.
        """
        lanes = np.asarray(lanes)
        units = np.asarray(units, dtype=np.int64)
        halves = units.shape[1]
        count = halves // 2

        # BASES AND TABLE ROWS
        rows = (units & 127) + self.table_offset[lanes][:, None]
        bases = self.half_start[:halves] + 8 * self.grid * word + 2 * self.grid * (units >> 7)
        index = (bases[:, 0] - self.margin) // self.chunk
        local = bases - (index * self.chunk)[:, None]
        block, first = divmod(word, NOISE_BLOCK)
        if first + count > NOISE_BLOCK:
            return self._lane_by_lane(word, lanes, units, bases, np.ones(lanes.size, dtype=bool))

        # A lane whose block leaves its chunk's reach is taken alone, a half at a time.
        straddling = local[:, -1] >= self.chunk + self.margin
        if straddling.any():
            result = self._lane_by_lane(word, lanes, units, bases, straddling)
            keep = ~straddling
            if keep.any():
                result[keep] = self.words(word, lanes[keep], units[keep])
            return result

        # CHUNKS AND NOISE OF EACH LANE
        for row in np.flatnonzero(index != self.index[lanes]).tolist():
            lane = lanes[row]
            self.wave[lane] = self.links[lane]._chunk(int(index[row]))
            self.index[lane] = index[row]
        if block != self.noise_block:
            for lane, link in enumerate(self.links):
                self.noise[lane] = link.noise_block(block)
            self.noise_block = block

        # SAMPLES
        lane_index = lanes[:, None, None]
        at = self.whole[rows] + local[:, :, None]
        low = self.wave[lane_index, at]
        value = (low + self.fraction[rows] * (self.wave[lane_index, at + 1] - low)
                 + self.noise[lanes, first:first + count].reshape(lanes.size, halves, HALF))
        bits = (value > self.trips[lanes][:, None, :]).reshape(lanes.size, count, SAMPLES)
        return np.packbits(bits, axis=2, bitorder="little").view("<u4")[..., 0]

    def _lane_by_lane(self, word, lanes, units, bases, chosen):
        """Words of the chosen lanes taken from each link alone."""
        result = np.zeros((lanes.size, units.shape[1] // 2), dtype=np.uint32)
        for row in np.flatnonzero(chosen).tolist():
            link = self.links[lanes[row]]
            code = units[row] & 127
            packed = link._sample(word, bases[row], link.fast_whole[code], link.fast_fraction[code])
            result[row] = packed[0::2].astype(np.uint32) | packed[1::2].astype(np.uint32) << 16
        return result
