// Deck rendering, ngspice jobs and the measurement reader
#include "char/jobs.h"

#include "common/text.h"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <sys/wait.h>

namespace huceff::characterise {

namespace {

using Clock = std::chrono::steady_clock;

// Output edge scale: a drive resistance times the load, plus the share of a slow input ramp
// that the output follows. 12 kOhm is pessimistic for x1 cells and near the resistance of the
// nand3_x2 stack, so cells up to x2 keep it and stronger cells divide it by their drive, which
// gives inv_x8 about the step resolution of inv_x1.
constexpr double drive_resistance_estimate = 12e3;  // ohm
constexpr double self_capacitance_estimate = 2e-15;  // farad
// An internal node carries its own diffusion and the next stage's gates, about two such
// self capacitances, and is driven through the undivided 12 kOhm.
constexpr double internal_capacitance_estimate = 2 * self_capacitance_estimate;  // farad
constexpr double settle_time = 50e-12;  // second, before the ramp
constexpr double step_divisor = 200;  // time step limit per output edge
constexpr double settle_share = 0.01;  // of the swing, largest distance of the final level from its rail

const Arc& find_arc(const DeckSetup& setup, const Point& point) {
    for (const auto& arc : setup.arcs)
        if (arc.related_pin == point.related_pin && arc.output_pin == point.output_pin) return arc;
    throw std::runtime_error(fmt::format("{}: no arc {} to {}", setup.cell.name, point.related_pin, point.output_pin));
}

// Edges, step and stop of one point
struct PointTiming {
    bool input_rise = false;
    bool output_rise = false;
    double ramp = 0;  // second, full swing
    double step = 0;  // second
    double stop = 0;  // second
    double crossing = 0;  // second, where the input crosses its delay threshold
};

PointTiming point_timing(const DeckSetup& setup, const Point& point, double stop_scale) {
    const auto& header = setup.header;
    const Arc& arc = find_arc(setup, point);
    if (point.state < 0 || point.state >= int(arc.states.size()))
        throw std::runtime_error(fmt::format("{}: point {} names no side state", setup.cell.name, point.key()));
    const SideState& state = arc.states[size_t(point.state)];

    PointTiming timing;
    timing.output_rise = point.output_edge == "rise";
    timing.input_rise = state.timing_sense == "positive_unate" ? timing.output_rise : !timing.output_rise;
    bool input_rise = timing.input_rise;

    double lower_percent = input_rise ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall;
    double upper_percent = input_rise ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall;
    double input_percent = input_rise ? header.input_threshold_pct_rise : header.input_threshold_pct_fall;
    timing.ramp = point.slew * setup.time_unit * header.slew_derate_from_library / ((upper_percent - lower_percent) / 100.0);
    timing.crossing = settle_time + timing.ramp * (input_rise ? input_percent : 100 - input_percent) / 100;
    double load = point.load * setup.capacitance_unit;

    // Edges of the output and of any internal stage. The step follows the faster edge, and
    // the stop waits for every stage in turn.
    double drive_resistance = setup.drive > 2 ? drive_resistance_estimate / setup.drive : drive_resistance_estimate;
    double output_time = drive_resistance * (load + self_capacitance_estimate);
    double internal_time = drive_resistance_estimate * internal_capacitance_estimate;
    double edge = output_time + 0.05 * timing.ramp + 5e-12;
    if (setup.stages > 1) edge = std::min(edge, internal_time + 0.05 * timing.ramp + 5e-12);
    timing.step = edge / step_divisor * setup.step_scale;
    double stages_time = output_time + (setup.stages - 1) * internal_time;
    timing.stop = (settle_time + timing.ramp + 3 * stages_time + 0.2e-9) * stop_scale;
    return timing;
}

}  // namespace

std::string spice_number(double value) {
    return fmt::format("{:.6g}", value);
}

std::map<std::string, std::string> deck_values(const DeckSetup& setup) {
    // Instance with its supply and well ports on vpwr and vgnd
    std::string instance = "Xdut";
    for (const auto& port : setup.cell.ports) {
        if (port == "VPWR" || port == "VPB") instance += " vpwr";
        else if (port == "VGND" || port == "VNB") instance += " vgnd";
        else instance += " " + port;
    }
    instance += " " + setup.cell.name;

    return {{"cell", setup.cell.name},
            {"corner", setup.corner},
            {"models", setup.models},
            {"section", setup.section},
            {"netlist", setup.netlist},
            {"temperature", spice_number(setup.temperature)},
            {"vdd", spice_number(setup.vdd)},
            {"instance", instance}};
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& name) {
    auto place = [&](size_t at) {
        size_t line_start = text.rfind('\n', at);
        line_start = line_start == std::string::npos ? 0 : line_start + 1;
        size_t line = size_t(std::count(text.begin(), text.begin() + long(at), '\n')) + 1;
        return fmt::format("{}:{}:{}", name, line, at - line_start + 1);
    };

    std::string out;
    std::set<std::string> used;
    size_t position = 0;
    while (true) {
        size_t open = text.find_first_of("{}", position);
        if (open == std::string::npos) break;
        if (text[open] == '}') throw std::runtime_error(fmt::format("{}: stray }}", place(open)));

        // A placeholder ends on its own line, before any other brace
        size_t close = text.find_first_of("{}\n", open + 1);
        if (close == std::string::npos || text[close] != '}')
            throw std::runtime_error(fmt::format("{}: {{ without a closing brace", place(open)));

        std::string key = text.substr(open + 1, close - open - 1);
        auto found = values.find(key);
        if (found == values.end()) throw std::runtime_error(fmt::format("{}: no value for {{{}}}", place(open), key));
        out += text.substr(position, open - position) + found->second;
        used.insert(key);
        position = close + 1;
    }
    out += text.substr(position);

    for (const auto& [key, unused] : values)
        if (!used.count(key)) throw std::runtime_error(fmt::format("{}: placeholder {{{}}} is not in the template", name, key));
    return out;
}

std::string render_deck(const DeckSetup& setup, const std::vector<Point>& points, const std::string& job,
                        double stop_scale) {
    const auto& header = setup.header;
    const auto& cell = setup.cell;
    if (cell.outputs.size() != 1)
        throw std::runtime_error(fmt::format("{}: outputs {}: the deck loads exactly one output", cell.name,
                                             fmt::join(cell.outputs, ", ")));

    // Sources, at 0 V until the first point sets them
    std::string sources;
    for (const auto& pin : cell.inputs)
        sources += fmt::format("V{} {} 0 pwl(0 0 {} 0 {} 0)\n", pin, pin, spice_number(settle_time), spice_number(settle_time + 1e-9));

    // Points
    std::string control;
    int n = 0;
    for (const auto& point : points) {
        ++n;
        PointTiming timing = point_timing(setup, point, stop_scale);
        const SideState& state = find_arc(setup, point).states[size_t(point.state)];
        bool output_rise = timing.output_rise;
        bool input_rise = timing.input_rise;
        double load = point.load * setup.capacitance_unit;

        // Every source and the load, set in place without reset. A held side input's pwl starts at
        // its level, so the operating point of the next tran already sees the new state. The ramp's
        // end takes twelve digits, as six digits of the sum would round off the ramp's last ones.
        std::string ramp_end = fmt::format("{:.12g}", settle_time + timing.ramp);
        std::string alters;
        for (const auto& pin : cell.inputs) {
            double from, to;
            if (pin == point.related_pin) {
                from = input_rise ? 0 : setup.vdd;
                to = input_rise ? setup.vdd : 0;
            } else {
                from = to = state.levels.at(pin) ? setup.vdd : 0;
            }
            alters += fmt::format("alter @v{}[pwl] = [ 0 {} {} {} {} {} ]\n", lower(pin), spice_number(from),
                                  spice_number(settle_time), spice_number(from), ramp_end,
                                  spice_number(to));
        }
        alters += fmt::format("alter @cload[capacitance] = {}", spice_number(load));

        double input_percent = input_rise ? header.input_threshold_pct_rise : header.input_threshold_pct_fall;
        double output_percent = output_rise ? header.output_threshold_pct_rise : header.output_threshold_pct_fall;
        double slew_low = (output_rise ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall) / 100 * setup.vdd;
        double slew_high = (output_rise ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall) / 100 * setup.vdd;

        control += fill_template(setup.point_template,
                                 {{"alters", alters},
                                  {"step", spice_number(timing.step)},
                                  {"stop", spice_number(timing.stop)},
                                  {"n", std::to_string(n)},
                                  {"related", lower(point.related_pin)},
                                  {"output", lower(point.output_pin)},
                                  {"input_threshold", spice_number(input_percent / 100 * setup.vdd)},
                                  {"output_threshold", spice_number(output_percent / 100 * setup.vdd)},
                                  {"input_edge", input_rise ? "rise" : "fall"},
                                  {"output_edge", output_rise ? "rise" : "fall"},
                                  {"slew_start", spice_number(output_rise ? slew_low : slew_high)},
                                  {"slew_end", spice_number(output_rise ? slew_high : slew_low)},
                                  {"key", point.key()}},
                                 "templates/point.sp");
    }

    auto values = deck_values(setup);
    values.insert({{"job", job}, {"sources", sources}, {"output", lower(cell.outputs.front())}, {"points", control}});
    return fill_template(setup.chunk_template, values, "templates/chunk.sp");
}

Results parse_results(const std::string& log, const std::vector<Point>& points, double time_unit, double derate,
                      double vdd, std::vector<std::string>& failed, std::map<std::string, std::string>* reasons) {
    auto fail = [&](const std::string& key, const std::string& reason) {
        if (reasons) (*reasons)[key] = reason;
    };
    std::map<std::string, const Point*> expected;
    for (const auto& point : points) expected[point.key()] = &point;

    Results results;
    std::set<std::string> seen;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind("point ", 0) != 0) continue;
        std::istringstream fields(line.substr(6));
        std::string key;
        fields >> key;
        auto found = expected.find(key);
        if (found == expected.end()) throw std::runtime_error(fmt::format("result for unknown point '{}'", key));
        if (!seen.insert(key).second) throw std::runtime_error(fmt::format("two results for point '{}'", key));

        double delay, slew, supply, input, final_level;
        std::string rest;
        if (!(fields >> delay >> slew >> supply >> input >> final_level) || (fields >> rest) ||
            !std::isfinite(delay) || !std::isfinite(slew) || !(slew > 0)) {
            fail(key, "its result line is unreadable or holds a failed measurement");
            continue;
        }

        // Output settled on its rail
        double rail = found->second->output_edge == "rise" ? vdd : 0;
        if (!(std::fabs(final_level - rail) <= settle_share * vdd)) {
            fail(key, fmt::format("the output ends at {} V, more than 1 % of vdd from its rail", spice_number(final_level)));
            continue;
        }

        results[key] = Result{delay / time_unit, slew / time_unit / derate, supply, input, final_level};
    }

    for (const auto& [key, point] : expected) {
        if (results.count(key)) continue;
        failed.push_back(key);
        if (!seen.count(key)) fail(key, "ngspice printed no result line for it");
    }
    return results;
}

JobReport run_job(const DeckSetup& setup, const Job& job, int retries) {
    JobReport report{job.cell, job.name, job.folder, {}, {}, {}, {}, 0, 0, 0};
    std::filesystem::create_directories(job.folder);
    write_text(job.folder + "/.spiceinit", setup.spiceinit);
    auto start = Clock::now();

    std::vector<Point> remaining = job.points;
    double stop_scale = 1;
    for (int attempt = 0; attempt <= retries && !remaining.empty(); ++attempt, stop_scale *= 2) {
        std::string suffix = attempt == 0 ? "" : fmt::format(".retry{}", attempt);
        std::string deck = "deck" + suffix + ".sp";
        std::string log_name = "ngspice" + suffix + ".log";
        write_text(job.folder + "/" + deck, render_deck(setup, remaining, job.name + suffix, stop_scale));

        // One thread per ngspice run
        std::string command = fmt::format("cd '{}' && OMP_NUM_THREADS=1 exec stdbuf -oL ngspice -b {} 2>&1", job.folder, deck);
        FILE* pipe = popen(command.c_str(), "r");
        if (!pipe) throw std::runtime_error(fmt::format("{}: cannot start ngspice", job.folder));

        // Point costs as lines arrive
        std::string log;
        char buffer[4096];
        auto session_start = Clock::now();
        auto last = session_start;
        bool first = true;
        while (fgets(buffer, sizeof buffer, pipe)) {
            log += buffer;
            if (std::string_view(buffer).rfind("point ", 0) != 0) continue;
            auto now = Clock::now();
            double seconds = std::chrono::duration<double>(now - last).count();
            if (first && attempt == 0) report.load_seconds = seconds;
            else if (!first) report.point_seconds.push_back(seconds);
            first = false;
            last = now;
        }
        int status = pclose(pipe);
        ++report.sessions;
        if (status == -1) {
            write_text(job.folder + "/" + log_name, log);
            throw std::runtime_error(fmt::format("{}: ngspice did not finish", job.folder));
        }

        // A session that ended badly fails all its points, whatever lines it printed
        std::vector<std::string> failed;
        std::string ending = session_ending(status);
        if (ending.empty()) {
            Results results = parse_results(log, remaining, setup.time_unit, setup.header.slew_derate_from_library,
                                            setup.vdd, failed, &report.failure_reasons);

            // Window of the integrals, for the energy
            for (const auto& point : remaining) {
                auto found = results.find(point.key());
                if (found == results.end()) continue;
                PointTiming timing = point_timing(setup, point, stop_scale);
                found->second.crossing = timing.crossing;
                found->second.stop = timing.stop;
            }
            report.results.insert(results.begin(), results.end());
        } else {
            log += "huceff: " + ending + "\n";
            for (const auto& point : remaining) {
                failed.push_back(point.key());
                report.failure_reasons[point.key()] = ending;
            }
        }
        write_text(job.folder + "/" + log_name, log);

        std::set<std::string> failed_keys(failed.begin(), failed.end());
        std::vector<Point> next;
        for (const auto& point : remaining)
            if (failed_keys.count(point.key())) next.push_back(point);
        remaining = next;
    }
    for (const auto& point : remaining) report.failed.push_back(point.key());

    // Reasons of the last session only
    std::map<std::string, std::string> reasons;
    for (const auto& key : report.failed) reasons[key] = report.failure_reasons[key];
    report.failure_reasons = reasons;

    // Model load, the first point's time less the median point
    if (!report.point_seconds.empty())
        report.load_seconds = std::max(0.0, report.load_seconds - median(report.point_seconds));

    write_results(job.folder + "/results.txt", report.results);
    report.seconds = std::chrono::duration<double>(Clock::now() - start).count();
    return report;
}

std::string session_ending(int status) {
    if (WIFEXITED(status) && WEXITSTATUS(status) == 0) return "";
    return WIFSIGNALED(status) ? fmt::format("ngspice ended on signal {}", WTERMSIG(status))
                               : fmt::format("ngspice exited with status {}", WEXITSTATUS(status));
}

void run_pool(size_t count, int workers, const std::function<void(size_t)>& task) {
    std::atomic<size_t> next{0};
    std::mutex lock;
    std::string error;

    auto work = [&] {
        for (size_t i = next++; i < count; i = next++) {
            try {
                task(i);
            } catch (const std::exception& e) {
                std::lock_guard<std::mutex> guard(lock);
                if (error.empty()) error = e.what();
            }
        }
    };

    std::vector<std::thread> pool;
    for (int w = 0; w < std::max(1, workers); ++w) pool.emplace_back(work);
    for (auto& thread : pool) thread.join();
    if (!error.empty()) throw std::runtime_error(error);
}

std::vector<JobReport> run_jobs(const std::map<std::string, DeckSetup>& setups, const std::vector<Job>& jobs,
                                int workers, int retries, const Progress& progress) {
    std::vector<JobReport> reports(jobs.size());
    std::mutex lock;
    size_t done = 0;
    run_pool(jobs.size(), workers, [&](size_t i) {
        try {
            reports[i] = run_job(setups.at(jobs[i].cell), jobs[i], retries);
        } catch (const std::exception& e) {
            throw std::runtime_error(fmt::format("{}/{}: {}", jobs[i].cell, jobs[i].name, e.what()));
        }
        std::lock_guard<std::mutex> guard(lock);
        ++done;
        progress(reports[i], done, jobs.size());
    });
    return reports;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(fmt::format("{}: cannot read", path));
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error(fmt::format("{}: cannot write", path));
}

void write_results(const std::string& path, const Results& results) {
    std::string text = "# key delay slew supply_charge input_charge final_level crossing stop\n";
    for (const auto& [key, result] : results)
        text += fmt::format("{} {:.17g} {:.17g} {:.17g} {:.17g} {:.17g} {:.17g} {:.17g}\n", key, result.delay,
                            result.slew, result.supply_charge, result.input_charge, result.final_level,
                            result.crossing, result.stop);
    write_text(path, text);
}

void read_keyed_lines(const std::string& path, const std::string& what,
                      const std::function<bool(const std::string& key, std::istringstream& fields)>& add) {
    std::istringstream in(read_text(path));
    std::set<std::string> keys;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string key, rest;
        if (!(fields >> key) || !add(key, fields) || (fields >> rest))
            throw std::runtime_error(fmt::format("{}:{}: unreadable {} line", path, number, what));
        if (!keys.insert(key).second)
            throw std::runtime_error(fmt::format("{}:{}: second {} for {}", path, number, what, key));
    }
}

Results read_results(const std::string& path) {
    Results results;
    read_keyed_lines(path, "result", [&](const std::string& key, std::istringstream& fields) {
        Result result;
        if (!(fields >> result.delay >> result.slew >> result.supply_charge >> result.input_charge >>
              result.final_level >> result.crossing >> result.stop))
            return false;
        results.emplace(key, result);
        return true;
    });
    return results;
}

}  // namespace huceff::characterise
