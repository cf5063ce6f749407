// OPHAB model harness

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vophab.h"
#include "verilated.h"

namespace {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Row {
    double time;
    bool p1, p2, mode, pd;
    double vid;
};

// Parameter names, and the least value each may take
enum class Bound { any, positive, non_negative, text };

const std::vector<std::pair<std::string, Bound>> KEYS = {
    {"corner", Bound::text},          {"vdd", Bound::positive},
    {"cs", Bound::positive},          {"cf", Bound::positive},
    {"cload", Bound::positive},       {"beta_fast", Bound::positive},
    {"beta_lp", Bound::positive},     {"gbw_fast", Bound::positive},
    {"gbw_lp", Bound::positive},      {"p2_fast", Bound::positive},
    {"p2_lp", Bound::positive},       {"slew_fast", Bound::positive},
    {"slew_lp", Bound::positive},     {"ginv0_fast", Bound::any},
    {"ginv1_fast", Bound::any},       {"ginv2_fast", Bound::any},
    {"ginv0_lp", Bound::any},         {"ginv1_lp", Bound::any},
    {"ginv2_lp", Bound::any},         {"vos", Bound::any},
    {"t_wake", Bound::non_negative},  {"t_clock", Bound::non_negative},
};

std::string where(const std::string& path, int line) {
    return path + ":" + std::to_string(line) + ": ";
}

double number(const std::string& text, const std::string& place) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Failure(place + "'" + text + "' is not a finite number");
    return value;
}

std::vector<std::string> fields(std::string line) {
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

std::ifstream open(const std::string& path, const char* what) {
    std::ifstream file(path);
    if (!file) throw Failure(std::string(what) + " file " + path + " cannot be read");
    return file;
}

struct Params {
    std::string corner;
    std::map<std::string, double> value;
};

Params read_params(const std::string& path) {
    std::ifstream file = open(path, "parameter");
    std::map<std::string, Bound> bounds(KEYS.begin(), KEYS.end());
    std::map<std::string, int> seen;
    Params params;
    int line_number = 0;
    for (std::string line; std::getline(file, line);) {
        ++line_number;
        const auto words = fields(line);
        if (words.empty()) continue;
        const std::string place = where(path, line_number);
        if (words.size() != 2)
            throw Failure(place + words[0] + ": expected 'name value', found " + std::to_string(words.size()) +
                          " fields");
        const std::string& key = words[0];
        const auto bound = bounds.find(key);
        if (bound == bounds.end()) throw Failure(place + "unknown parameter " + key);
        if (seen.count(key))
            throw Failure(place + "parameter " + key + " repeats line " + std::to_string(seen[key]));
        seen[key] = line_number;
        if (bound->second == Bound::text) {
            params.corner = words[1];
            continue;
        }
        const double value = number(words[1], place + key + ": ");
        if (bound->second == Bound::positive && value <= 0.0)
            throw Failure(place + key + " must be above zero");
        if (bound->second == Bound::non_negative && value < 0.0)
            throw Failure(place + key + " must not be negative");
        params.value[key] = value;
    }
    for (const auto& key : KEYS)
        if (!seen.count(key.first)) throw Failure(path + ": parameter " + key.first + " is missing");
    return params;
}

bool logic(const std::string& text, const std::string& place, const char* name) {
    if (text == "0") return false;
    if (text == "1") return true;
    throw Failure(place + name + " is '" + text + "', not 0 or 1");
}

std::vector<Row> read_stimulus(const std::string& path) {
    std::ifstream file = open(path, "stimulus");
    std::vector<Row> rows;
    int line_number = 0;
    for (std::string line; std::getline(file, line);) {
        ++line_number;
        const auto words = fields(line);
        if (words.empty()) continue;
        const std::string place = where(path, line_number);
        if (words.size() != 6)
            throw Failure(place + "expected 'time_s p1 p2 mode pd vid', found " + std::to_string(words.size()) +
                          " fields");
        Row row{number(words[0], place + "time: "),
                logic(words[1], place, "p1"),
                logic(words[2], place, "p2"),
                logic(words[3], place, "mode"),
                logic(words[4], place, "pd"),
                number(words[5], place + "vid: ")};
        if (rows.empty() && row.time != 0.0) throw Failure(place + "the first row must be at time 0");
        if (!rows.empty() && row.time <= rows.back().time)
            throw Failure(place + "time does not follow the row before");
        rows.push_back(row);
    }
    if (rows.size() < 2) throw Failure(path + ": fewer than two rows");
    return rows;
}

std::map<std::string, std::string> options(int argc, char** argv) {
    std::map<std::string, std::string> found;
    for (int index = 1; index < argc; ++index) {
        const std::string word = argv[index];
        const auto equals = word.find('=');
        if (word.size() < 2 || word[0] != '+' || equals == std::string::npos)
            throw Failure("argument '" + word + "' is not +name=value");
        const std::string name = word.substr(1, equals - 1);
        if (name != "params" && name != "stim" && name != "out" && name != "dt" && name != "outstep")
            throw Failure("unknown option +" + name);
        found[name] = word.substr(equals + 1);
    }
    for (const char* name : {"params", "stim"})
        if (!found.count(name)) throw Failure(std::string("+") + name + "=FILE is required");
    return found;
}

void load(Vophab& model, const Params& params) {
    const auto& v = params.value;
    model.cs = v.at("cs");
    model.cf = v.at("cf");
    model.vos = v.at("vos");
    model.t_wake = v.at("t_wake");
    model.t_clock = v.at("t_clock");
    model.beta_fast = v.at("beta_fast");
    model.gbw_fast = v.at("gbw_fast");
    model.p2_fast = v.at("p2_fast");
    model.slew_fast = v.at("slew_fast");
    model.ginv0_fast = v.at("ginv0_fast");
    model.ginv1_fast = v.at("ginv1_fast");
    model.ginv2_fast = v.at("ginv2_fast");
    model.beta_lp = v.at("beta_lp");
    model.gbw_lp = v.at("gbw_lp");
    model.p2_lp = v.at("p2_lp");
    model.slew_lp = v.at("slew_lp");
    model.ginv0_lp = v.at("ginv0_lp");
    model.ginv1_lp = v.at("ginv1_lp");
    model.ginv2_lp = v.at("ginv2_lp");
}

int run(int argc, char** argv) {
    auto option = options(argc, argv);
    const double dt = option.count("dt") ? number(option["dt"], "+dt: ") : 10e-12;
    const double out_step = option.count("outstep") ? number(option["outstep"], "+outstep: ") : 50e-12;
    if (dt <= 0.0 || out_step <= 0.0) throw Failure("+dt and +outstep must be above zero");
    const long long stride = std::llround(out_step / dt);
    if (stride < 1 || std::fabs(stride * dt - out_step) > 1e-6 * out_step)
        throw Failure("+outstep must be a whole number of +dt steps");

    const Params params = read_params(option["params"]);
    const std::vector<Row> rows = read_stimulus(option["stim"]);
    const auto& v = params.value;
    std::printf("ophab_model: corner %s, vdd %g V, cs %g F, cf %g F, cload %g F, vos %g V, t_wake %g s\n",
                params.corner.c_str(), v.at("vdd"), v.at("cs"), v.at("cf"), v.at("cload"), v.at("vos"),
                v.at("t_wake"));
    std::printf("ophab_model: the OTA integrates from %g s after p2 rises\n", v.at("t_clock"));
    for (const char* mode : {"fast", "lp"}) {
        const std::string s = mode;
        std::printf("ophab_model: %s beta %g, gbw %g Hz, p2 %g Hz, slew %g V/s, 1/A %g %+g*v %+g*v^2\n", mode,
                    v.at("beta_" + s), v.at("gbw_" + s), v.at("p2_" + s), v.at("slew_" + s), v.at("ginv0_" + s),
                    v.at("ginv1_" + s), v.at("ginv2_" + s));
    }

    // Open the waveform file
    std::FILE* out = nullptr;
    if (option.count("out")) {
        out = std::fopen(option["out"].c_str(), "w");
        if (!out) throw Failure("output file " + option["out"] + " cannot be written");
        std::fprintf(out, "time vo\n");
    }

    auto context = std::make_unique<VerilatedContext>();
    auto model = std::make_unique<Vophab>(context.get());
    load(*model, params);
    model->dt = dt;
    model->step = 0;

    // Step through the table: logic holds its row from the nearest step, vid is linear between rows
    std::vector<long long> starts;
    for (const Row& each : rows) starts.push_back(std::llround(each.time / dt));
    const long long steps = starts.back();
    size_t row = 0;
    bool p2_last = false;
    double p2_rise = 0.0;
    long long phase = 0;
    for (long long index = 0; index <= steps; ++index) {
        const double time = index * dt;
        while (row + 1 < rows.size() && starts[row + 1] <= index) ++row;
        const Row& now = rows[row];
        double vid = now.vid;
        if (row + 1 < rows.size()) {
            const Row& next = rows[row + 1];
            vid += (next.vid - now.vid) * (time - now.time) / (next.time - now.time);
        }
        model->p1 = now.p1;
        model->p2 = now.p2;
        model->mode = now.mode;
        model->pd = now.pd;
        model->vid = vid;
        model->step = 0;
        model->eval();

        // Report each amplification phase at its fall, where the next stage samples
        if (now.p2 && !p2_last) p2_rise = time;
        if (!now.p2 && p2_last)
            std::printf("phase %lld rise_s %.10e end_vo %.9e\n", ++phase, p2_rise, model->vo);
        p2_last = now.p2;
        if (out && index % stride == 0) std::fprintf(out, "%.10e %.9e\n", time, model->vo);

        model->step = 1;
        model->eval();
    }
    if (out && std::fclose(out) != 0) throw Failure("output file " + option["out"] + " was not written");
    model->final();
    std::printf("ophab_model: %lld steps of %g s to %.6e s, %lld phases\n", steps, dt, steps * dt, phase);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::fprintf(stderr, "ophab_model: error: %s\n", error.what());
        return 1;
    }
}
