#include "receiver_logic.h"

#include <algorithm>

namespace prelock {

namespace {

// ESTIMATOR CONSTANTS
constexpr int MID_FROM = 131;
constexpr int HIGH_FROM = 393;
constexpr int K1_LOW = 3, K2_LOW = 1;
constexpr int K1_MID = 3, K2_MID = 1;
constexpr int K1_HIGH = 2, K2_HIGH = 1;
constexpr int MIN_SPAN = 8;
constexpr int HALF_UI_UNITS = 8192;

// LOOP FILTER CONSTANTS
constexpr int STEP_LIMIT = 1024;
constexpr int INTEGRAL_LIMIT = 1023;
constexpr int K1_RESET = 2, K2_RESET = 1;
constexpr int K1_PULL = 16;
constexpr int K2_FAST = 4;
constexpr int FAST_WORDS = 32;
constexpr int SLIP_SPAN = 4096;
constexpr int SLIP_LIMIT = 16;
constexpr int GAP_FLOOR = 4;
constexpr int PHASE_WRAP = 1 << 15;

int clamp(int value, int limit) { return std::max(-limit, std::min(limit, value)); }

int bit(uint32_t word, int index) { return static_cast<int>((word >> index) & 1u); }

int reciprocal(int span) { return (HALF_UI_UNITS / std::max(span, MIN_SPAN)) & 0x7FF; }

int slip_units(int gap) {
    int words = gap + 1;
    return std::min(SLIP_SPAN / std::max(words, GAP_FLOOR), SLIP_LIMIT);
}

struct Estimate {
    int preset;
    int k1;
    int k2;
};

Estimate estimate_of(int done, int small_offset, int rising, int span) {
    int magnitude = reciprocal(span);
    Estimate estimate{0, K1_LOW, K2_LOW};
    if (done && !small_offset)
        estimate.preset = rising ? magnitude : -magnitude;
    if (!small_offset && magnitude >= HIGH_FROM) {
        estimate.k1 = K1_HIGH;
        estimate.k2 = K2_HIGH;
    } else if (!small_offset && magnitude >= MID_FROM) {
        estimate.k1 = K1_MID;
        estimate.k2 = K2_MID;
    }
    return estimate;
}

}  // namespace

ReceiverLogic::ReceiverLogic(const LogicSettings &settings) : settings_(settings) {
    phase_acc_ = (settings_.initial_code & 127) << 8;
    k1_ = K1_RESET;
    k2_ = K2_RESET;
}

WordRecord ReceiverLogic::step(uint32_t samples, bool wake) {
    WordRecord record{};

    // OSPD
    uint32_t edges = samples ^ ((samples << 1) | static_cast<uint32_t>(last_sample_));
    int counts[4] = {0, 0, 0, 0};
    for (int b = 0; b < 4; b++)
        for (int i = 0; i < 8; i++)
            counts[b] += bit(edges, 4 * i + b);
    int position = 0;
    for (int b = 1; b < 4; b++)
        if (counts[b] > counts[position])
            position = b;
    int no_edge = edges == 0;

    // BBPD
    int data_bits[9], edge_bits[8];
    data_bits[0] = last_data_;
    edge_bits[0] = last_edge_;
    for (int i = 0; i < 8; i++)
        data_bits[i + 1] = bit(samples, 4 * i);
    for (int i = 0; i < 7; i++)
        edge_bits[i + 1] = bit(samples, 4 * i + 2);
    int early = 0, late = 0;
    for (int k = 0; k < 8; k++) {
        if (data_bits[k] != data_bits[k + 1]) {
            if (edge_bits[k] == data_bits[k])
                early++;
            else
                late++;
        }
    }
    int up = early > late;
    int down = late > early;

    // WAKE SEQUENCER
    int wake_sync = (wake_meta_ >> 1) & 1;
    int estimate_done = done_;
    int timer_end = timer_ + 1 >= settings_.acq_timeout;
    int state_next = state_;
    switch (state_) {
    case RESET:
        state_next = IDLE;
        break;
    case CAL:
        state_next = IDLE;
        break;
    case CAL_FAIL:
        break;
    case IDLE:
        if (wake_sync)
            state_next = ACQUIRE;
        break;
    case ACQUIRE:
        if (!wake_sync)
            state_next = COAST;
        else if (estimate_done || timer_end)
            state_next = TRACK;
        break;
    case TRACK:
        if (!wake_sync)
            state_next = COAST;
        break;
    case COAST:
        if (wake_sync)
            state_next = TRACK;
        break;
    default:
        state_next = RESET;
    }
    int estimate_clear = state_ == IDLE && state_next == ACQUIRE;
    int estimate_run = state_ == ACQUIRE;
    int load_estimate = state_ == ACQUIRE && state_next == TRACK && estimate_done;
    int acq_expired = state_ == ACQUIRE && state_next == TRACK && !estimate_done;
    int load_default = acq_expired || (state_ == ACQUIRE && state_next == COAST);
    int track_start = state_ != TRACK && state_next == TRACK;
    int track = state_ == TRACK;
    int coast = state_ == COAST;

    // ESTIMATOR OUTPUTS
    Estimate estimate = estimate_of(done_, small_offset_, rising_, span_);

    // ESTIMATOR NEXT STATE
    int estimator_slip = 0;
    {
        int q = q_, q_valid = q_valid_, prev_p = prev_p_, prev_valid = prev_valid_;
        int last_dir = last_dir_, dir_valid = dir_valid_, slips = slips_, age = age_, quiet = quiet_;
        int done = done_, small_offset = small_offset_, span = span_, rising = rising_;
        int held = prev_valid_ && position == prev_p_;
        int delta = (position - q_) & 3;
        int direction = delta == 1;

        if (estimate_run && !done_) {
            age = (age_ == 511) ? age_ : age_ + 1;
            if (!no_edge) {
                if (!q_valid_) {
                    if (held) {
                        q = position;
                        q_valid = 1;
                    }
                } else if (held && position != q_) {
                    q = position;
                    if (delta & 1) {
                        if (dir_valid_ && direction == last_dir_) {
                            estimator_slip = 1;
                            slips = (slips_ + 1) & 3;
                            if (slips_ == 1) {
                                done = 1;
                                span = (age_ + 1) & 0x1FF;
                                rising = direction;
                            }
                        } else {
                            slips = 0;
                            age = 0;
                            last_dir = direction;
                            dir_valid = 1;
                        }
                    } else {
                        dir_valid = 0;
                        slips = 0;
                    }
                }
                prev_p = position;
                prev_valid = 1;
            }
            quiet = estimator_slip ? 0 : (quiet_ == 255 ? 255 : quiet_ + 1);
            int quiet_limit = settings_.quiet_words == 0 ? 1 : settings_.quiet_words;
            if (!done && quiet >= quiet_limit) {
                done = 1;
                small_offset = 1;
            }
        }
        if (estimate_clear) {
            q = q_valid = prev_p = prev_valid = last_dir = dir_valid = slips = age = quiet = 0;
            done = small_offset = span = rising = 0;
        }
        q_ = q, q_valid_ = q_valid, prev_p_ = prev_p, prev_valid_ = prev_valid;
        last_dir_ = last_dir, dir_valid_ = dir_valid, slips_ = slips, age_ = age, quiet_ = quiet;
        done_ = done, small_offset_ = small_offset, span_ = span, rising_ = rising;
    }

    // LOOP FILTER GAINS
    int k1_use, k2_use;
    if (settings_.gain_override)
        k1_use = settings_.k1_override;
    else if (!centred_)
        k1_use = K1_PULL;
    else
        k1_use = k1_;
    if (settings_.gain_override)
        k2_use = settings_.k2_override;
    else if (!centred_)
        k2_use = 0;
    else if (fast_ != 0)
        k2_use = K2_FAST;
    else
        k2_use = k2_;

    // STEP
    int proportional = up ? 32 * k1_use : down ? -32 * k1_use : 0;
    int step = clamp(integral_ + (track ? proportional : 0), STEP_LIMIT);

    // SLIP IN TRACK
    int t_held = t_prev_valid_ && position == t_prev_;
    int t_delta = (position - t_pos_) & 3;
    int t_up = t_delta == 1;
    int t_moved = track && !no_edge && t_valid_ && t_held && position != t_pos_;
    int loop_slip = t_moved && (t_delta & 1) && t_dir_valid_ && t_up == t_dir_;
    int slip_value = t_up ? slip_units(gap_) : -slip_units(gap_);
    int slip_sum = due_valid_ ? due_units_ : 0;

    // INTEGRAL
    int integral_sum = integral_ + slip_sum + (up ? k2_use : down ? -k2_use : 0);

    // CENTRING
    int vote = up || down;
    int reversal = track && vote && last_vote_valid_ && up != last_vote_up_;
    int centring = reversal && !no_edge && position >= 2 && !centred_;

    // BIT SELECTOR
    int centre = track && centred_;
    int count_at = counts[phase_];
    int count_after = counts[(phase_ + 1) & 3];
    int zone_peak = std::max(counts[(phase_ + 2) & 3], counts[(phase_ + 3) & 3]);
    int centre_peak = std::max(counts[2], counts[3]);
    int centre_ok = centre_peak >= counts[0] && centre_peak >= counts[1];
    int next_phase = phase_;
    if (!acquired_)
        next_phase = (position + 2) & 3;
    else if (zone_peak < count_at || zone_peak < count_after)
        next_phase = (count_at >= count_after) ? (phase_ + 1) & 3 : (phase_ - 1) & 3;
    else if (centre && !no_edge && (phase_ & 1) && centre_ok)
        next_phase = 0;

    int word_data = 0, word_count = 8;
    if (acquired_ && phase_ == 3 && next_phase == 0) {
        word_count = 7;
        for (int i = 0; i < 7; i++)
            word_data |= bit(samples, 4 * i + 4) << i;
    } else if (acquired_ && phase_ == 0 && next_phase == 3) {
        word_count = 9;
        word_data = last_sample_;
        for (int i = 0; i < 8; i++)
            word_data |= bit(samples, 4 * i + 3) << (i + 1);
    } else {
        for (int i = 0; i < 8; i++)
            word_data |= bit(samples, 4 * i + next_phase) << i;
    }

    // REGISTERS OF THE LOOP FILTER
    int slip_gated = loop_slip && centred_;
    if (!track) {
        waiting_valid_ = waiting_units_ = due_valid_ = due_units_ = 0;
    } else {
        due_valid_ = waiting_valid_;
        due_units_ = waiting_units_;
        waiting_valid_ = slip_gated;
        waiting_units_ = slip_gated ? slip_value : 0;
    }

    if (load_estimate) {
        integral_ = clamp(estimate.preset, INTEGRAL_LIMIT);
        k1_ = estimate.k1;
        k2_ = estimate.k2;
    } else if (load_default) {
        integral_ = 0;
        k1_ = K1_RESET;
        k2_ = K2_RESET;
    } else if (track) {
        phase_acc_ = (phase_acc_ + step) & (PHASE_WRAP - 1);
        integral_ = clamp(integral_sum, INTEGRAL_LIMIT);
    } else if (coast) {
        phase_acc_ = (phase_acc_ + step) & (PHASE_WRAP - 1);
    }

    if (estimate_clear || track_start) {
        t_pos_ = t_valid_ = t_prev_ = t_prev_valid_ = t_dir_ = t_dir_valid_ = gap_ = 0;
    } else if (track) {
        int t_pos = t_pos_, t_valid = t_valid_, t_prev = t_prev_, t_prev_valid = t_prev_valid_;
        int t_dir = t_dir_, t_dir_valid = t_dir_valid_, gap = gap_;
        if (t_moved) {
            t_pos = position;
            gap = 0;
            if (t_delta & 1) {
                t_dir = t_up;
                t_dir_valid = 1;
            } else {
                t_dir_valid = 0;
            }
        } else if (gap_ != 255) {
            gap = gap_ + 1;
        }
        if (!no_edge) {
            if (!t_valid_ && t_held) {
                t_pos = position;
                t_valid = 1;
            }
            t_prev = position;
            t_prev_valid = 1;
        }
        if (centring)
            t_dir_valid = 0;
        t_pos_ = t_pos, t_valid_ = t_valid, t_prev_ = t_prev, t_prev_valid_ = t_prev_valid;
        t_dir_ = t_dir, t_dir_valid_ = t_dir_valid, gap_ = gap;
    }

    if (estimate_clear) {
        centred_ = last_vote_up_ = last_vote_valid_ = fast_ = 0;
    } else {
        if (track && vote) {
            last_vote_up_ = up;
            last_vote_valid_ = 1;
        }
        if (centring) {
            centred_ = 1;
            fast_ = FAST_WORDS;
        } else if (track && fast_ != 0) {
            fast_--;
        }
    }

    // REGISTERS OF THE SEQUENCER
    if (state_next != state_ || (state_ != CAL && state_ != ACQUIRE))
        timer_ = 0;
    else
        timer_ = (timer_ + 1) & 0xFFFF;
    if (acq_expired)
        acq_timed_out_ = 1;
    if (load_estimate || load_default)
        locked_once_ = 1;
    state_ = state_next;
    wake_meta_ = ((wake_meta_ << 1) | (wake ? 1 : 0)) & 3;

    // REGISTERS OF THE SELECTOR
    int selector_updated = acquired_ || !no_edge;
    if (selector_updated) {
        acquired_ = 1;
        phase_ = next_phase;
        data_ = word_data;
        count_ = word_count;
    }

    // KEPT SAMPLES
    last_sample_ = bit(samples, 31);
    last_data_ = bit(samples, 28);
    last_edge_ = bit(samples, 30);

    // RECORD
    Estimate loaded = estimate_of(done_, small_offset_, rising_, span_);
    record.position = position;
    record.no_edge = no_edge;
    record.up = up;
    record.down = down;
    record.estimator_slip = estimator_slip;
    record.loop_slip = loop_slip;
    record.state = state_;
    record.done = done_;
    record.small_offset = small_offset_;
    record.preset = loaded.preset;
    record.k1_estimate = loaded.k1;
    record.k2_estimate = loaded.k2;
    record.phase_acc = phase_acc_;
    record.integral = integral_;
    record.k1 = k1_;
    record.k2 = k2_;
    record.centred = centred_;
    record.phase = phase_;
    record.data = data_;
    record.count = count_;
    record.selector_updated = selector_updated;
    return record;
}

}  // namespace prelock
