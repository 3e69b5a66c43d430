#ifndef PRELOCK_RECEIVER_LOGIC_H
#define PRELOCK_RECEIVER_LOGIC_H

#include <cstdint>

namespace prelock {

enum State : int { RESET = 0, CAL = 1, CAL_FAIL = 2, IDLE = 3, ACQUIRE = 4, TRACK = 5, COAST = 6 };

struct LogicSettings {
    int quiet_words = 24;
    int acq_timeout = 512;
    bool gain_override = false;
    int k1_override = 2;
    int k2_override = 1;
    int initial_code = 0;
};

// Values of one word: the detectors on word n and the registers after the following posedge.
struct WordRecord {
    int position;
    int no_edge;
    int up;
    int down;
    int estimator_slip;
    int loop_slip;
    int state;
    int done;
    int small_offset;
    int preset;
    int k1_estimate;
    int k2_estimate;
    int phase_acc;
    int integral;
    int k1;
    int k2;
    int centred;
    int phase;
    int data;
    int count;
    int selector_updated;     // the selector loaded data and count on this word
};

// Word-level copy of ospd, bbpd, freq_estimator, loop_filter, bit_selector and wake_seq with calibration
// disabled, clocked once a word.
class ReceiverLogic {
public:
    explicit ReceiverLogic(const LogicSettings &settings = LogicSettings());

    WordRecord step(uint32_t samples, bool wake);

    int phase_acc() const { return phase_acc_; }
    int state() const { return state_; }
    int integral() const { return integral_; }

private:
    LogicSettings settings_;

    // KEPT SAMPLES
    int last_sample_ = 0;
    int last_data_ = 0;
    int last_edge_ = 0;

    // WAKE SEQUENCER
    int wake_meta_ = 0;
    int state_ = RESET;
    int timer_ = 0;
    int locked_once_ = 0;
    int acq_timed_out_ = 0;

    // ESTIMATOR
    int q_ = 0, q_valid_ = 0;
    int prev_p_ = 0, prev_valid_ = 0;
    int last_dir_ = 0, dir_valid_ = 0;
    int slips_ = 0;
    int age_ = 0;
    int quiet_ = 0;
    int done_ = 0;
    int small_offset_ = 0;
    int span_ = 0;
    int rising_ = 0;

    // LOOP FILTER
    int phase_acc_ = 0;
    int integral_ = 0;
    int k1_ = 2;
    int k2_ = 1;
    int t_pos_ = 0, t_valid_ = 0;
    int t_prev_ = 0, t_prev_valid_ = 0;
    int t_dir_ = 0, t_dir_valid_ = 0;
    int gap_ = 0;
    int waiting_valid_ = 0, waiting_units_ = 0;
    int due_valid_ = 0, due_units_ = 0;
    int centred_ = 0;
    int last_vote_up_ = 0, last_vote_valid_ = 0;
    int fast_ = 0;

    // BIT SELECTOR
    int acquired_ = 0;
    int phase_ = 0;
    int data_ = 0;
    int count_ = 0;
};

}  // namespace prelock

#endif
