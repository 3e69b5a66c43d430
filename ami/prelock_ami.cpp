#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <deque>
#include <map>
#include <new>
#include <sstream>
#include <string>
#include <vector>

#include "receiver_logic.h"

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

constexpr int SAMPLES = 32;
constexpr int CODES_PER_UI = 64;
constexpr int PHASE_WRAP = 1 << 15;
constexpr int PIPELINE_WORDS = 4;       // codes between the loop's register and the samples it sets
constexpr const char *ROOT = "prelock_rx";
const char *const STATE_NAMES[] = {"RESET", "CAL", "CAL_FAIL", "IDLE", "ACQUIRE", "TRACK", "COAST"};

// PARAMETERS
struct Settings {
    double ppm = 0;
    prelock::LogicSettings logic;
};

// Leaves of an AMI parameter string, by name, with quotes removed.
bool read_leaves(const std::string &text, std::map<std::string, std::string> &leaves, std::string &error) {
    std::vector<std::string> tokens;
    for (size_t i = 0; i < text.size();) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            i++;
        } else if (c == '(' || c == ')') {
            tokens.emplace_back(1, c);
            i++;
        } else if (c == '"') {
            size_t end = text.find('"', i + 1);
            if (end == std::string::npos) {
                error = "unterminated string in the parameters";
                return false;
            }
            tokens.push_back(text.substr(i + 1, end - i - 1));
            i = end + 1;
        } else {
            size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '('
                   && text[end] != ')')
                end++;
            tokens.push_back(text.substr(i, end - i));
            i = end;
        }
    }

    // A leaf is a name and one value in parentheses, and anything else is a branch or the root.
    int depth = 0;
    for (size_t i = 0; i < tokens.size(); i++) {
        if (tokens[i] == "(") {
            depth++;
            if (i + 3 < tokens.size() && tokens[i + 1] != "(" && tokens[i + 1] != ")" && tokens[i + 2] != "("
                && tokens[i + 2] != ")" && tokens[i + 3] == ")")
                leaves[tokens[i + 1]] = tokens[i + 2];
        } else if (tokens[i] == ")") {
            if (--depth < 0) {
                error = "unbalanced parentheses in the parameters";
                return false;
            }
        }
    }
    if (depth != 0) {
        error = "unbalanced parentheses in the parameters";
        return false;
    }
    return true;
}

bool to_number(const std::string &text, double &value) {
    char *end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && *end == '\0' && std::isfinite(value);
}

bool to_integer(const std::string &name, const std::string &text, int low, int high, int &value,
                std::string &error) {
    double number;
    if (!to_number(text, number) || number != std::floor(number) || number < low || number > high) {
        error = name + " must be an integer from " + std::to_string(low) + " to " + std::to_string(high) +
                ", not '" + text + "'";
        return false;
    }
    value = static_cast<int>(number);
    return true;
}

bool read_settings(const std::string &text, Settings &settings, std::string &error) {
    std::map<std::string, std::string> leaves;
    if (!read_leaves(text, leaves, error))
        return false;
    for (const auto &[name, value] : leaves) {
        if (name == "ppm") {
            if (!to_number(value, settings.ppm) || std::fabs(settings.ppm) > 6000) {
                error = "ppm must be a number from -6000 to 6000, not '" + value + "'";
                return false;
            }
        } else if (name == "pi_code") {
            if (!to_integer(name, value, 0, 127, settings.logic.initial_code, error))
                return false;
        } else if (name == "gain_override") {
            if (value != "True" && value != "False") {
                error = "gain_override must be True or False, not '" + value + "'";
                return false;
            }
            settings.logic.gain_override = value == "True";
        } else if (name == "k1") {
            if (!to_integer(name, value, 0, 7, settings.logic.k1_override, error))
                return false;
        } else if (name == "k2") {
            if (!to_integer(name, value, 0, 7, settings.logic.k2_override, error))
                return false;
        } else if (name == "quiet_words") {
            if (!to_integer(name, value, 0, 255, settings.logic.quiet_words, error))
                return false;
        } else if (name == "acq_timeout") {
            if (!to_integer(name, value, 1, 65535, settings.logic.acq_timeout, error))
                return false;
        } else {
            error = "unknown parameter '" + name + "'";
            return false;
        }
    }
    return true;
}

int64_t floor_code(int64_t unwrapped) {
    return unwrapped >= 0 ? unwrapped / 256 : -((-unwrapped + 255) / 256);
}

// RECEIVER
class Receiver {
public:
    Receiver(const Settings &settings, double sample_interval, double bit_time)
        : logic_(settings.logic), sample_interval_(sample_interval), bit_time_(bit_time),
          local_ui_(bit_time / (1 + settings.ppm * 1e-6)), unwrapped_(settings.logic.initial_code * 256) {
        codes_.assign(PIPELINE_WORDS, floor_code(unwrapped_));
    }

    // Takes a block of the waveform and returns the number of clock times written before the -1.
    long take(const double *wave, long size, double *clock_times, bool has_clocks) {
        for (long k = 0; k < size; k++)
            wave_.push_back(wave[k]);
        received_ += size;

        while (word_ready())
            run_word();

        // A block takes at most one clock time a bit of its length, and the rest wait for the next block.
        long capacity = static_cast<long>(std::floor(size * sample_interval_ / bit_time_ + 1e-9));
        long written = 0;
        if (has_clocks) {
            while (written < capacity && !clocks_.empty()) {
                clock_times[written++] = clocks_.front();
                clocks_.pop_front();
            }
            clock_times[written] = -1;
        } else {
            clocks_.clear();
        }
        trim();

        std::ostringstream out;
        out << "(" << ROOT << " (pi_code_out " << ((logic_.phase_acc() >> 8) & 127) << ") (integral_out "
            << logic_.integral() << ") (state_out \"" << STATE_NAMES[logic_.state()] << "\"))";
        parameters_out_ = out.str();
        return written;
    }

    const std::string &parameters_out() const { return parameters_out_; }

private:
    // Sample i of word m is set by the code register of posedge m - 3 in the early half and of
    // posedge m - 2 in the late half, because the encoder launches on the falling edge.
    double sample_time(int64_t word, int i) const {
        int64_t code = codes_[word - codes_first_ + (i < SAMPLES / 2 ? 0 : 1)];
        return ((word * SAMPLES + i) / 4.0 + static_cast<double>(code) / CODES_PER_UI) * local_ui_;
    }

    bool word_ready() const {
        double latest = std::max(sample_time(word_, SAMPLES / 2 - 1), sample_time(word_, SAMPLES - 1));
        return latest / sample_interval_ + 1 < static_cast<double>(received_ - 1);
    }

    double value_at(double time) const {
        double position = std::max(time, 0.0) / sample_interval_;
        int64_t index = static_cast<int64_t>(std::floor(position));
        double fraction = position - static_cast<double>(index);
        int64_t local = index - wave_first_;
        if (local < 0)
            local = 0, fraction = 0;
        return wave_[local] + fraction * (wave_[local + 1] - wave_[local]);
    }

    void run_word() {
        uint32_t samples = 0;
        double times[SAMPLES];
        for (int i = 0; i < SAMPLES; i++) {
            times[i] = sample_time(word_, i);
            if (value_at(times[i]) > 0)
                samples |= 1u << i;
        }
        prelock::WordRecord record = logic_.step(samples, true);

        // UNWRAPPED CODE
        int phase_acc = logic_.phase_acc();
        int64_t wrapped = ((unwrapped_ % PHASE_WRAP) + PHASE_WRAP) % PHASE_WRAP;
        int64_t move = ((phase_acc - wrapped + PHASE_WRAP / 2) & (PHASE_WRAP - 1)) - PHASE_WRAP / 2;
        unwrapped_ += move;
        codes_.push_back(floor_code(unwrapped_));

        // SELECTED SAMPLES
        if (record.selector_updated) {
            for (int j = 0; j < record.count; j++) {
                double time;
                if (record.count == 7)
                    time = times[4 * j + 4];
                else if (record.count == 9)
                    time = j == 0 ? last_time_ : times[4 * (j - 1) + 3];
                else
                    time = times[4 * j + record.phase];
                clocks_.push_back(time - bit_time_ / 2);
            }
        }
        last_time_ = times[SAMPLES - 1];
        word_++;
    }

    // The oldest sample still needed is word_'s first, less the largest step back of its code.
    void trim() {
        while (codes_first_ + 2 < word_) {
            codes_.pop_front();
            codes_first_++;
        }
        double earliest = sample_time(word_, 0) - local_ui_;
        int64_t keep_from = static_cast<int64_t>(std::floor(std::max(earliest, 0.0) / sample_interval_)) - 2;
        int64_t drop = keep_from - wave_first_;
        if (drop > 65536) {
            wave_.erase(wave_.begin(), wave_.begin() + drop);
            wave_first_ += drop;
        }
    }

    prelock::ReceiverLogic logic_;
    double sample_interval_;
    double bit_time_;
    double local_ui_;
    int64_t unwrapped_;
    std::deque<int64_t> codes_;        // unwrapped PI 0 code after posedge i - 3, from i = codes_first_
    int64_t codes_first_ = 0;
    std::vector<double> wave_;
    int64_t wave_first_ = 0;
    int64_t received_ = 0;
    int64_t word_ = 0;
    double last_time_ = 0;
    std::deque<double> clocks_;
    std::string parameters_out_;
};

struct Handle {
    Receiver receiver;
    std::string init_out;
    std::string message;
};

char *text_of(const std::string &text) { return const_cast<char *>(text.c_str()); }

}  // namespace

// AMI INTERFACE
AMI_EXPORT long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                         void **AMI_memory_handle, char **msg) {
    static std::string failure;
    (void)impulse_matrix;
    (void)aggressors;
    *AMI_memory_handle = nullptr;
    Settings settings;
    std::string error;
    if (!(sample_interval > 0) || !(bit_time > 0) || row_size < 1)
        error = "sample interval, bit time and row size must be positive";
    else if (sample_interval > bit_time / 4)
        error = "the sample interval must be at most a quarter of the bit time";
    else if (!read_settings(AMI_parameters_in ? AMI_parameters_in : "", settings, error))
        error = "parameters: " + error;
    if (!error.empty()) {
        failure = std::string(ROOT) + " rejected: " + error;
        if (msg)
            *msg = text_of(failure);
        if (AMI_parameters_out)
            *AMI_parameters_out = text_of(failure);
        return 0;
    }

    // The impulse response passes unchanged, because the slice has no equaliser after the front end.
    Handle *handle = new (std::nothrow) Handle{Receiver(settings, sample_interval, bit_time), "", ""};
    if (!handle)
        return 0;
    std::ostringstream out;
    out << "(" << ROOT << " (ppm " << settings.ppm << ") (pi_code " << settings.logic.initial_code << "))";
    handle->init_out = out.str();
    handle->message = std::string(ROOT) + ": 4x oversampling CDR, frequency-offset preset and bit selector, " +
                      "local clock at " + std::to_string(settings.ppm) + " ppm";
    *AMI_memory_handle = handle;
    if (AMI_parameters_out)
        *AMI_parameters_out = text_of(handle->init_out);
    if (msg)
        *msg = text_of(handle->message);
    return 1;
}

AMI_EXPORT long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                            void *AMI_memory) {
    if (!AMI_memory || !wave || wave_size < 0)
        return 0;
    Handle *handle = static_cast<Handle *>(AMI_memory);
    handle->receiver.take(wave, wave_size, clock_times, clock_times != nullptr);
    if (AMI_parameters_out)
        *AMI_parameters_out = text_of(handle->receiver.parameters_out());
    return 1;
}

AMI_EXPORT long AMI_Close(void *AMI_memory) {
    delete static_cast<Handle *>(AMI_memory);
    return 1;
}
