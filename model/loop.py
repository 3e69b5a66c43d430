MASK32 = 0xFFFFFFFF
CLASS_MASK = 0x11111111      # samples 4m of a word

# WAKE SEQUENCER STATES
RESET, CAL, CAL_FAIL, IDLE, ACQUIRE, TRACK, COAST = range(7)
STATE_NAMES = ("RESET", "CAL", "CAL_FAIL", "IDLE", "ACQUIRE", "TRACK", "COAST")

# LOOP FILTER
P_WRAP = 1 << 15             # P[14:8] is the code, P[7:0] the fraction
STEP_LIMIT = 1024            # 4 codes a word
INTEGRAL_LIMIT = 1023
UNIT_PPM = 1e6 / 131072      # one unit of I a word, 1/256 code per 8 UI
RESET_K1 = 2
RESET_K2 = 1
K1_PULL = 16                 # eighths of a code, until centred
K2_FAST = 4                  # units a vote for the first FAST_WORDS track words after centring
FAST_WORDS = 32
CENTRED_POSITIONS = (2, 3)   # edge classes of a word whose vote reversal centres the loop
SLIP_SPAN_TRACK = 4096       # 0.25 UI (16 codes) in units, one slip of the edges in track
SLIP_LIMIT = 16              # units added to I by one slip
GAP_FLOOR = 4                # words
GAP_LIMIT = 255

# FREQUENCY ESTIMATOR
AGE_LIMIT = 511
QUIET_LIMIT = 255
QUIET_WORDS = 24             # reset value of the register: 192 UI with no slip, the offset is small
SLIP_SPAN = 8192             # 0.5 UI (32 codes) in units of 1/256 code
SHORTEST_SPAN = 8            # words
ACQ_TIMEOUT = 512            # words, reset value of the register

# Gains from |preset| in units: (largest |preset| of the row, K1 in eighths of a code, K2 in units a vote).
GAINS = ((130, 3, 1), (392, 3, 1), (None, 2, 1))


def gains(preset):
    for largest, k1, k2 in GAINS:
        if largest is None or abs(preset) <= largest:
            return k1, k2


def preset_of(span, sign):
    """Integral preset from the words between the reference move and the second slip."""
    return (1 if sign else -1) * (SLIP_SPAN // max(span, SHORTEST_SPAN))


def slip_units(gap):
    """Integral correction for a slip in track gap + 1 words after the held move before it."""
    return min(SLIP_SPAN_TRACK // max(gap + 1, GAP_FLOOR), SLIP_LIMIT)


def ppm_of(units):
    """Frequency offset for an integral word: a rising code means the transmitter is slower."""
    return -units * UNIT_PPM


def clamp(value, low, high):
    return low if value < low else high if value > high else value


def gather(word):
    """Bits 0, 4, ..., 28 of a word packed into bits 0..7."""
    word &= CLASS_MASK
    word = (word | word >> 3) & 0x03030303
    word = (word | word >> 6) & 0x000F000F
    return (word | word >> 12) & 0xFF


def pi_codes(code):
    """Codes of PIs 0..3 for PI 0 code c."""
    return [(code + 16 * k) % 128 for k in range(4)]


def encode(code):
    """sel1, sel0 and wt[4:0] of one PI code."""
    sel1 = code >> 6 & 1
    sel0 = sel1 ^ (code >> 5 & 1)
    weight = (code & 31) ^ (31 if code >> 5 & 1 else 0)
    return sel1, sel0, weight


def decode(sel1, sel0, weight):
    """The PI code that a bench reads back from sel and wt."""
    odd = sel1 ^ sel0
    return sel1 << 6 | odd << 5 | (weight ^ (31 if odd else 0))


class Logic:
    """Word-level twin of ospd, bbpd, freq_estimator, loop_filter, bit_selector and wake_seq.

    step() takes word n (samples[0] earliest, in bit 0) and the synchronised wake seen in cycle n,
    and leaves in its attributes the register values after posedge n + 1. Calibration is not
    modelled: the logic starts in IDLE with every register at its reset value.
    """

    def __init__(self, acq_timeout=ACQ_TIMEOUT, quiet_words=QUIET_WORDS):
        self.acq_timeout = acq_timeout
        self.quiet_words = quiet_words

        # flops without reset, refilled every word
        self.last_sample = 0         # previous word's s[31]
        self.carry = 0               # previous word's s[28] in bit 0 and s[30] in bit 2

        # wake_seq
        self.state = IDLE
        self.locked_once = 0
        self.acq_timer = 0
        self.acq_timed_out = 0

        # loop_filter
        self.P = 0
        self.I = 0
        self.K1 = RESET_K1
        self.K2 = RESET_K2
        self.centred = 0
        self.last_vote = 0
        self.fast = 0
        self._clear_slips()
        self.waiting = 0             # slip corrections of the last word and of the word before, 0 for none
        self.due = 0

        # bit_selector
        self.acquired = 0
        self.phase = 0
        self.count = 0
        self._picked = None

        # ospd and bbpd outputs of the last word
        self.counts = (0, 0, 0, 0)
        self.position = 0
        self.no_edge = 1
        self.vote = 0
        self.early = 0
        self.late = 0

        self._clear_estimator()

    def _clear_estimator(self):
        self.q = 0
        self.q_valid = 0
        self.prev_p = 0
        self.prev_valid = 0
        self.last_dir = 0
        self.dir_valid = 0
        self.slips = 0
        self.age = 0
        self.quiet = 0
        self.done = 0
        self.small = 0
        self.span = 0
        self.sign = 0
        self.preset = 0
        self.k1 = 0
        self.k2 = 0

    def _clear_slips(self):
        self.t_pos = 0
        self.t_valid = 0
        self.t_prev = 0
        self.t_prev_valid = 0
        self.t_dir = 0
        self.t_dir_valid = 0
        self.gap = 0
        self.slip = 0

    @property
    def c(self):
        return self.P >> 8

    def record(self):
        return {"c": self.c, "P": self.P, "I": self.I, "K1": self.K1, "K2": self.K2, "centred": self.centred,
                "fast": self.fast, "gap": self.gap, "slip": self.slip, "due": self.due,
                "state": STATE_NAMES[self.state], "done": self.done, "small": self.small, "preset": self.preset,
                "k1": self.k1, "k2": self.k2,
                "phase": self.phase, "data": self.data, "count": self.count, "vote": self.vote,
                "position": self.position, "no_edge": self.no_edge, "acquired": self.acquired,
                "locked_once": self.locked_once, "acq_timeout": self.acq_timed_out}

    # ESTIMATOR
    def _estimate(self, position, no_edge):
        slip = 0
        age = min(self.age + 1, AGE_LIMIT)
        q, q_valid = self.q, self.q_valid
        prev_p, prev_valid = self.prev_p, self.prev_valid
        last_dir, dir_valid, slips = self.last_dir, self.dir_valid, self.slips
        done, small, span, sign = self.done, self.small, self.span, self.sign

        if not no_edge:
            p = position
            if not self.q_valid:
                if self.prev_valid and p == self.prev_p:
                    q, q_valid = p, 1
            elif p != self.q and self.prev_valid and p == self.prev_p:
                delta = (p - self.q) % 4
                q = p
                if delta == 1 or delta == 3:
                    direction = 1 if delta == 1 else 0
                    if self.dir_valid and direction == self.last_dir:
                        slip = 1
                        slips = self.slips + 1
                        if self.slips + 1 == 2:
                            done, span, sign = 1, self.age + 1, direction
                    else:
                        slips, age, last_dir, dir_valid = 0, 0, direction, 1
                else:
                    dir_valid, slips = 0, 0
            prev_p, prev_valid = p, 1

        quiet = 0 if slip else min(self.quiet + 1, QUIET_LIMIT)
        if not done and quiet >= max(self.quiet_words, 1):
            done, small = 1, 1

        self.q, self.q_valid, self.prev_p, self.prev_valid = q, q_valid, prev_p, prev_valid
        self.last_dir, self.dir_valid, self.slips = last_dir, dir_valid, slips
        self.age, self.quiet = age, quiet
        if done and not self.done:
            self.preset = 0 if small else preset_of(span, sign)
            self.k1, self.k2 = gains(self.preset)
        self.done, self.small, self.span, self.sign = done, small, span, sign

    # SLIPS IN TRACK
    def _watch(self, position, no_edge):
        """The move detector of track. Returns the signed correction of I for a slip, before the centred gate."""
        slip = 0
        moved = (not no_edge and self.t_valid and self.t_prev_valid and position == self.t_prev
                 and position != self.t_pos)
        if moved:
            delta = (position - self.t_pos) % 4
            self.t_pos = position
            if delta == 1 or delta == 3:
                direction = 1 if delta == 1 else 0
                if self.t_dir_valid and direction == self.t_dir:
                    slip = slip_units(self.gap) if direction else -slip_units(self.gap)
                self.t_dir, self.t_dir_valid = direction, 1
            else:
                self.t_dir_valid = 0
            self.gap = 0
        else:
            self.gap = min(self.gap + 1, GAP_LIMIT)
        if not no_edge:
            if not self.t_valid and self.t_prev_valid and position == self.t_prev:
                self.t_pos, self.t_valid = position, 1
            self.t_prev, self.t_prev_valid = position, 1
        return slip

    # ONE WORD
    def step(self, samples, wake_sync):
        s = samples & MASK32
        state = self.state

        # OSPD
        edges = s ^ (((s << 1) | self.last_sample) & MASK32)
        count0 = (edges & CLASS_MASK).bit_count()
        count1 = (edges & CLASS_MASK << 1).bit_count()
        count2 = (edges & CLASS_MASK << 2).bit_count()
        count3 = (edges & CLASS_MASK << 3).bit_count()
        counts = (count0, count1, count2, count3)
        position, best = 0, count0
        if count1 > best:
            position, best = 1, count1
        if count2 > best:
            position, best = 2, count2
        if count3 > best:
            position = 3
        no_edge = edges == 0

        # BBPD
        # Bit 4(i + 1) of z is D(i) = s[4i] and bit 4(i + 1) + 2 is E(i) = s[4i + 2], for i = -1..7.
        z = (s << 4) | self.carry
        transitions = (z ^ (z >> 4)) & CLASS_MASK
        early = (transitions & ~(z ^ (z >> 2))).bit_count()
        late = transitions.bit_count() - early
        vote = 1 if early > late else -1 if late > early else 0

        # WAKE SEQUENCER AND LOOP FILTER
        centre = state == TRACK and self.centred
        next_state = state
        self.slip = 0
        if state != TRACK:
            # a slip correction still on its way to I is dropped once the loop leaves track
            self.waiting = self.due = 0
        if state == TRACK:
            # The integral holds until centred, then runs at K2_FAST for FAST_WORDS track words.
            k1 = self.K1 if self.centred else K1_PULL
            k2 = (self.K2 if not self.fast else K2_FAST) if self.centred else 0
            step = self.I + 32 * k1 * vote
            step = -STEP_LIMIT if step < -STEP_LIMIT else STEP_LIMIT if step > STEP_LIMIT else step
            self.P = (self.P + step) % P_WRAP
            slip = self._watch(position, no_edge)
            self.slip = slip if self.centred else 0
            self.I = clamp(self.I + k2 * vote + self.due, -INTEGRAL_LIMIT, INTEGRAL_LIMIT)
            self.waiting, self.due = self.slip, self.waiting

            # A reversal centres only with the edges in class 2 or 3, sample 0 near the eye centre.
            centring = (vote and self.last_vote and vote != self.last_vote and not self.centred
                        and not no_edge and position in CENTRED_POSITIONS)
            if vote:
                self.last_vote = vote
            if centring:
                # the pull-in's last direction is forgotten, and the held position kept
                self.centred, self.fast = 1, FAST_WORDS
                self.t_dir_valid = 0
            elif self.fast:
                self.fast -= 1
            if not wake_sync:
                next_state = COAST
        elif state == COAST:
            self.P = (self.P + clamp(self.I, -STEP_LIMIT, STEP_LIMIT)) % P_WRAP
            if wake_sync:
                next_state = TRACK
        elif state == IDLE:
            if wake_sync:
                next_state = ACQUIRE
        elif state == ACQUIRE:
            timer = self.acq_timer + 1
            if not wake_sync:
                # ends as a small offset would, and the estimator does not run again
                next_state = COAST
                self.locked_once = 1
                self.I, self.K1, self.K2 = 0, RESET_K1, RESET_K2
            elif self.done:
                next_state = TRACK
                self.locked_once = 1
                self.I = clamp(self.preset, -INTEGRAL_LIMIT, INTEGRAL_LIMIT)
                self.K1, self.K2 = self.k1, self.k2
            elif timer >= self.acq_timeout:
                next_state = TRACK
                self.locked_once = 1
                self.acq_timed_out = 1
                self.I, self.K1, self.K2 = 0, RESET_K1, RESET_K2
            self.acq_timer = timer

        # ESTIMATOR
        # The sequencer above has read done, preset and the gains of cycle n, so they may move now.
        if state == ACQUIRE and not self.done:
            self._estimate(position, no_edge)
        if state == IDLE and next_state == ACQUIRE:
            self._clear_estimator()
            self.acq_timer = 0
            self.centred = 0
            self.last_vote = 0
            self.fast = 0
            self._clear_slips()
        if state != TRACK and next_state == TRACK:
            self._clear_slips()

        # BIT SELECTOR
        if self.acquired or not no_edge:
            phase = self.phase
            at, after = counts[phase], counts[(phase + 1) & 3]
            zone = counts[(phase + 2) & 3]
            if counts[(phase + 3) & 3] > zone:
                zone = counts[(phase + 3) & 3]
            if not self.acquired:
                next_phase = (position + 2) & 3
            elif zone < at or zone < after:
                next_phase = (phase + 1) & 3 if at >= after else (phase - 1) & 3
            elif (centre and not no_edge and (phase == 1 or phase == 3)
                  and max(count2, count3) >= max(count0, count1)):
                next_phase = 0
            else:
                next_phase = phase

            if self.acquired and phase == 3 and next_phase == 0:
                self.count = 7
            elif self.acquired and phase == 0 and next_phase == 3:
                self.count = 9
            else:
                self.count = 8
            self._picked = (s, next_phase, self.count, self.last_sample)
            self.acquired = 1
            self.phase = next_phase

        # KEPT SAMPLES
        self.last_sample = s >> 31
        self.carry = (s >> 28) & 0b0101

        self.state = next_state
        self.counts, self.position, self.no_edge = counts, position, int(no_edge)
        self.vote, self.early, self.late = vote, early, late

    @property
    def data(self):
        """data[0] is the earliest bit of the word the selector gave last."""
        if self._picked is None:
            return 0
        s, phase, count, last_sample = self._picked
        if count == 7:
            return gather(s >> 4) & 0x7F
        if count == 9:
            return (gather(s >> 3) << 1) | last_sample
        return gather(s >> phase)
