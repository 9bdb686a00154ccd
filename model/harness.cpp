// Harness for the Tuprise switching model: parameters, envelope, settling, CSV and loop gain

#include "Vmodulator.h"
#include "verilated.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double STEP = 25e-12;
const double PERIOD = 20e-9;
const double PI = 3.141592653589793;

const char* HELP = R"(Usage:
  modulator --params FILE --envelope step|two_tone|FILE.csv --stop S --out OUT.csv
            [--bangbang 1|0] [--start S] [--settle S] [--sample S]
  modulator --params FILE --loop FREQUENCY [--level V] [--amplitude V] [--bangbang 1|0]

Real-number switching model of the Tuprise loop (model/modulator.sv), stepped every 25 ps.

--params FILE       corner parameters, one `name value` a line in SI units, # starts a comment.
                    Every name of the model's contract must be there: supply resistor_scale
                    capacitor_scale ota_gain ota_unity ota_zero ota_pole ota_slew control_low
                    control_high control_knee_low control_knee_high ota_overrange_low
                    ota_overrange_high ramp_low ramp_high ramp_peak_at
                    reset_fall_start reset_fall reset_end pair_ratio derivative_reference
                    comparator_offset comparator_hysteresis preamp_time preamp_limit
                    trigger_delay_rise trigger_delay_fall driver_delay_rise driver_delay_fall
                    dead_time_rise dead_time_fall pmos_resistance nmos_resistance clamp_drop
                    bangbang_offset bangbang_hysteresis bangbang_delay bangbang_current
                    bangbang_hold_off bangbang_hold_lift.
--envelope          step: 0.6 V, then 0.6 to 2.2 V in 20 ns from 0.3 us, held (bench/step.sp).
                    two_tone: 0.6 + 1.6 |cos(pi 1 MHz t)| V.
                    FILE.csv: time,envelope pairs, linear between them and held beyond them.
--bangbang 1|0      BB_EN high (default) or low.
--start S, --stop S the CSV holds the run from start to stop (start defaults to 0).
--settle S          time at the envelope's first value before t = 0, BB_EN low, so that the run
                    starts settled (default 3 us, rounded to whole clock periods).
--sample S          CSV interval, a whole number of 25 ps steps (default 50 ps).
--out OUT.csv       columns time,envelope,output,switch_node,inductor_current,bangbang_current,
                    control (V, A, s; control is VC, envelope the DAC's source voltage).
--probe 1           adds the columns env_pin,fb,inp,inn,feedforward,derivative (the ENV and FB
                    pins, the OTA's inputs, FF and FD).

--loop FREQUENCY    loop gain at FREQUENCY (Hz): the envelope stays at --level (default 1.65 V),
                    a sine of --amplitude (default 10 mV) sits between the output and FB, and the
                    loop gain is minus the output over FB at FREQUENCY, read over whole cycles
                    after at least 2 us. Prints `frequency_hz gain_db phase_deg`.

Exits with 2 on a bad parameter file, a missing name or bad arguments.
)";

const char* REQUIRED[] = {
    "supply", "resistor_scale", "capacitor_scale", "ota_gain", "ota_unity", "ota_zero", "ota_pole", "ota_slew",
    "control_low", "control_high", "control_knee_low", "control_knee_high", "ota_overrange_low",
    "ota_overrange_high", "ramp_low", "ramp_high", "ramp_peak_at", "reset_fall_start", "reset_fall", "reset_end",
    "pair_ratio", "derivative_reference", "comparator_offset", "comparator_hysteresis", "preamp_time",
    "preamp_limit", "trigger_delay_rise", "trigger_delay_fall", "driver_delay_rise", "driver_delay_fall",
    "dead_time_rise", "dead_time_fall", "pmos_resistance", "nmos_resistance", "clamp_drop", "bangbang_offset",
    "bangbang_hysteresis", "bangbang_delay", "bangbang_current", "bangbang_hold_off", "bangbang_hold_lift"};

std::map<std::string, double> parameters;

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "modulator: %s\n", message.c_str());
    std::exit(2);
}

bool parse_number(const std::string& word, double& value) {
    char* end = nullptr;
    errno = 0;
    value = std::strtod(word.c_str(), &end);
    return errno == 0 && end != word.c_str() && *end == '\0' && std::isfinite(value);
}

void read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read the parameter file " + path);
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        number++;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string name, value, extra;
        if (!(words >> name)) continue;
        double parsed;
        if (!(words >> value) || (words >> extra) || !parse_number(value, parsed))
            fail(path + ":" + std::to_string(number) + ": expected `name value`");
        if (parameters.count(name)) fail(path + ":" + std::to_string(number) + ": " + name + " given twice");
        parameters[name] = parsed;
    }
    std::vector<std::string> missing;
    for (const char* name : REQUIRED)
        if (!parameters.count(name)) missing.push_back(name);
    if (!missing.empty()) {
        std::string list;
        for (const auto& name : missing) list += " " + name;
        fail(path + " lacks" + list);
    }
    std::set<std::string> known(std::begin(REQUIRED), std::end(REQUIRED));
    for (const auto& entry : parameters)
        if (!known.count(entry.first))
            std::fprintf(stderr, "modulator: %s: %s is not used by the model\n", path.c_str(), entry.first.c_str());

    auto& p = parameters;
    const char* positive[] = {"supply", "resistor_scale", "capacitor_scale", "ota_gain", "ota_unity", "ota_zero",
                              "ota_pole", "control_knee_low", "control_knee_high", "ota_slew",
                              "pair_ratio", "preamp_time", "preamp_limit", "reset_fall", "pmos_resistance",
                              "nmos_resistance", "bangbang_current"};
    for (const char* name : positive)
        if (!(p[name] > 0)) fail(std::string(name) + " must be positive");
    const char* not_negative[] = {"dead_time_rise", "dead_time_fall", "clamp_drop", "bangbang_hysteresis",
                                  "bangbang_hold_off", "bangbang_hold_lift", "derivative_reference",
                                  "ota_overrange_low", "ota_overrange_high", "comparator_hysteresis"};
    for (const char* name : not_negative)
        if (p[name] < 0) fail(std::string(name) + " must not be negative");
    if (!(p["ramp_high"] > p["ramp_low"])) fail("ramp_high must lie above ramp_low");
    if (!(p["control_high"] - p["control_low"] > p["control_knee_low"] + p["control_knee_high"]))
        fail("control_high must lie above control_low by more than both knees");
    // The reset's times follow the clock edge within half a period, in order.
    if (!(p["reset_fall_start"] + p["reset_fall"] <= p["reset_end"] && std::fabs(p["ramp_peak_at"]) < PERIOD / 2
          && std::fabs(p["reset_fall_start"]) < PERIOD / 2 && p["reset_end"] < PERIOD / 2))
        fail("the ramp's times must follow reset_fall_start + reset_fall <= reset_end, each within half a period of "
             "the clock edge");
    if (!(p["comparator_hysteresis"] / 2 < p["preamp_limit"]))
        fail("half of comparator_hysteresis must lie below preamp_limit, or the comparator never switches");
    // Edges are handed on between blocks one step late, so every delay must span a few steps.
    const double shortest = 4 * STEP;
    if (p["trigger_delay_rise"] < shortest || p["trigger_delay_fall"] < shortest)
        fail("trigger_delay_rise and trigger_delay_fall must be at least 100 ps");
    if (p["bangbang_delay"] < shortest) fail("bangbang_delay must be at least 100 ps");
    if (p["driver_delay_rise"] - p["dead_time_rise"] < shortest || p["driver_delay_fall"] < shortest)
        fail("the drivers must take at least 100 ps from PWM to the first switch that moves");
}

}  // namespace

extern "C" double corner(const char* name) {
    auto found = parameters.find(name);
    if (found == parameters.end()) fail(std::string("the model asked for ") + name + ", which has no value");
    return found->second;
}

namespace {

struct Envelope {
    std::string kind;
    std::vector<double> times, values;

    double operator()(double t) const {
        if (kind == "step") {
            const double at = 0.3e-6, edge = 20e-9;
            double fraction = std::min(std::max((t - at) / edge, 0.0), 1.0);
            return 0.6 + 1.6 * fraction;
        }
        if (kind == "two_tone") return 0.6 + 1.6 * std::fabs(std::cos(PI * 1e6 * t));
        if (kind == "level") return values[0];
        if (t <= times.front()) return values.front();
        if (t >= times.back()) return values.back();
        size_t high = std::upper_bound(times.begin(), times.end(), t) - times.begin();
        size_t low = high - 1;
        return values[low] + (values[high] - values[low]) * (t - times[low]) / (times[high] - times[low]);
    }
};

Envelope read_envelope(const std::string& name) {
    Envelope envelope;
    if (name == "step" || name == "two_tone") {
        envelope.kind = name;
        return envelope;
    }
    envelope.kind = "file";
    std::ifstream file(name);
    if (!file) fail("cannot read the envelope " + name);
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        number++;
        if (line.empty() || line[0] == '#') continue;
        std::replace(line.begin(), line.end(), ',', ' ');
        std::istringstream words(line);
        std::string time_word, value_word;
        double t, v;
        if (!(words >> time_word >> value_word)) fail(name + ":" + std::to_string(number) + ": expected time,envelope");
        if (!parse_number(time_word, t) || !parse_number(value_word, v)) {
            if (envelope.times.empty() && number == 1) continue;  // header
            fail(name + ":" + std::to_string(number) + ": expected time,envelope");
        }
        if (!envelope.times.empty() && t <= envelope.times.back())
            fail(name + ":" + std::to_string(number) + ": times must rise");
        envelope.times.push_back(t);
        envelope.values.push_back(v);
    }
    if (envelope.times.empty()) fail(name + " holds no time,envelope pairs");
    return envelope;
}

struct Options {
    std::string params, envelope, out;
    bool bangbang = true;
    double start = 0, stop = NAN, settle = 3e-6, sample = 50e-12;
    double loop = NAN, level = 1.65, amplitude = 10e-3;
    bool probe = false;
};

double number_argument(const std::string& option, const char* word) {
    double value;
    if (!parse_number(word, value)) fail(option + " takes a number, not " + word);
    return value;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; i++) {
        std::string option = argv[i];
        if (option == "--help" || option == "-h") {
            std::fputs(HELP, stdout);
            std::exit(0);
        }
        if (i + 1 >= argc) fail(option + " needs a value (see --help)");
        const char* value = argv[++i];
        if (option == "--params") options.params = value;
        else if (option == "--envelope") options.envelope = value;
        else if (option == "--out") options.out = value;
        else if (option == "--bangbang") {
            if (std::strcmp(value, "1") && std::strcmp(value, "0")) fail("--bangbang takes 1 or 0");
            options.bangbang = value[0] == '1';
        }
        else if (option == "--probe") options.probe = std::strcmp(value, "0") != 0;
        else if (option == "--start") options.start = number_argument(option, value);
        else if (option == "--stop") options.stop = number_argument(option, value);
        else if (option == "--settle") options.settle = number_argument(option, value);
        else if (option == "--sample") options.sample = number_argument(option, value);
        else if (option == "--loop") options.loop = number_argument(option, value);
        else if (option == "--level") options.level = number_argument(option, value);
        else if (option == "--amplitude") options.amplitude = number_argument(option, value);
        else fail("unknown option " + option + " (see --help)");
    }
    if (options.params.empty()) fail("--params is needed (see --help)");
    if (std::isnan(options.loop)) {
        if (options.envelope.empty() || options.out.empty() || std::isnan(options.stop))
            fail("--envelope, --stop and --out are needed (see --help)");
        if (!(options.stop > options.start) || options.start < 0) fail("need 0 <= start < stop");
    } else if (!(options.loop > 0)) {
        fail("--loop takes a positive frequency");
    }
    if (options.settle < 0) fail("--settle must not be negative");
    if (!(options.sample >= STEP * 0.999)) fail("--sample must be at least one step of 25 ps");
    return options;
}

class Model {
  public:
    explicit Model(const Envelope& envelope, double settle) : envelope_(envelope) {
        context_.reset(new VerilatedContext);
        model_.reset(new Vmodulator{context_.get()});
        double first = envelope_(0.0);
        model_->start_time = -PERIOD * std::ceil(settle / PERIOD - 1e-9);
        model_->envelope = first;
        model_->bangbang_enable = 0;
        model_->injection = 0.0;
        model_->reset = 1;
        for (int i = 0; i < 2; i++) tick();
        model_->reset = 0;
    }

    ~Model() { model_->final(); }

    // one step, with the envelope and BB_EN of its end
    void step(bool bangbang, double injection) {
        double end = model_->time_now + STEP;
        model_->envelope = envelope_(std::max(end, 0.0));
        model_->bangbang_enable = end > 0 && bangbang;
        model_->injection = injection;
        tick();
    }

    Vmodulator& operator*() { return *model_; }
    Vmodulator* operator->() { return model_.get(); }

  private:
    void tick() {
        model_->clock = 0;
        model_->eval();
        model_->clock = 1;
        model_->eval();
    }

    const Envelope& envelope_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vmodulator> model_;
};

int run(const Options& options) {
    Envelope envelope = read_envelope(options.envelope);
    FILE* out = std::fopen(options.out.c_str(), "w");
    if (!out) fail("cannot write " + options.out);
    std::fputs("time,envelope,output,switch_node,inductor_current,bangbang_current,control", out);
    std::fputs(options.probe ? ",env_pin,fb,inp,inn,feedforward,derivative\n" : "\n", out);
    long every = std::lround(options.sample / STEP);
    Model model(envelope, options.settle);
    long first = std::lround(options.start / STEP);
    long last = std::lround(options.stop / STEP);
    while (model->time_now < -0.5 * STEP) model.step(options.bangbang, 0.0);
    for (long n = 0; n <= last; n++) {
        if (n >= first && (n - first) % every == 0) {
            std::fprintf(out, "%.6e,%.6f,%.6f,%.6f,%.6e,%.6e,%.6f", n * STEP, envelope(n * STEP),
                         model->output_voltage, model->switch_node, model->inductor_current, model->array_current,
                         model->control);
            if (options.probe)
                std::fprintf(out, ",%.6f,%.6f,%.6f,%.6f,%.6f,%.6f", model->env_pin, model->fb, model->inp, model->inn,
                             model->feedforward, model->derivative);
            std::fputc('\n', out);
        }
        if (n < last) model.step(options.bangbang, 0.0);
    }
    if (std::fclose(out) != 0) fail("cannot write " + options.out);
    return 0;
}

int loop_gain(const Options& options) {
    Envelope envelope;
    envelope.kind = "level";
    envelope.values.push_back(options.level);
    Model model(envelope, options.settle);
    while (model->time_now < -0.5 * STEP) model.step(options.bangbang, 0.0);
    const double f = options.loop;
    const double lead_in = std::max(2e-6, 3.0 / f);
    const double cycles = std::ceil(std::max(2e-6 * f, 4.0));
    const long begin = std::lround(lead_in / STEP);
    const long end = begin + std::lround(cycles / f / STEP);
    std::complex<double> output_sum, fb_sum;
    for (long n = 0; n < end; n++) {
        double t = (n + 1) * STEP;
        model.step(options.bangbang, options.amplitude * std::sin(2 * PI * f * t));
        if (n + 1 >= begin) {
            std::complex<double> turn = std::polar(1.0, -2 * PI * f * t);
            output_sum += model->output_voltage * turn;
            fb_sum += model->fb * turn;
        }
    }
    std::complex<double> gain = -output_sum / fb_sum;
    std::printf("%.6g %.4f %.3f\n", f, 20 * std::log10(std::abs(gain)), std::arg(gain) * 180 / PI);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    Options options = parse(argc, argv);
    read_parameters(options.params);
    return std::isnan(options.loop) ? run(options) : loop_gain(options);
}
