// Error histograms per arc class
#include "checks/histograms.h"

#include "char/function.h"
#include "common/text.h"
#include "kit/kit.h"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <stdexcept>

namespace huceff::checks {

namespace {

const std::vector<ArcClass> all_classes = {ArcClass::inverting_one_stage, ArcClass::positive, ArcClass::non_unate};
const std::vector<std::string> all_kinds = {"delay", "slew"};
const std::vector<std::string> all_edges = {"rise", "fall"};

// Kind and edge of each twin table
const std::map<std::string, std::pair<std::string, std::string>> twin_tables = {
    {"cell_rise", {"delay", "rise"}},
    {"cell_fall", {"delay", "fall"}},
    {"rise_transition", {"slew", "rise"}},
    {"fall_transition", {"slew", "fall"}}};

std::string arc_key(const std::string& cell, const std::string& related_pin, const std::string& output_pin) {
    return cell + " " + related_pin + "->" + output_pin;
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    size_t start = 0;
    for (size_t end; (end = text.find(separator, start)) != std::string::npos; start = end + 1)
        parts.push_back(text.substr(start, end - start));
    parts.push_back(text.substr(start));
    return parts;
}

double number_of(const nlohmann::json& value) {
    if (!value.is_number())
        throw std::runtime_error("is not a number");
    double number = value.get<double>();
    if (!std::isfinite(number))
        throw std::runtime_error("is not finite");
    return number;
}

// cell/corner/kind/PIN-OUT[@when]/edge[/between], with the kind already read
ErrorSample sample_of_name(const std::string& name, const std::vector<std::string>& fields) {
    bool between = fields.size() == 6 && fields[5] == "between";
    if (fields.size() != 5 && !between)
        throw std::runtime_error("does not split into cell/corner/kind/PIN-OUT/edge");

    std::string arc = fields[3].substr(0, fields[3].find('@'));
    std::vector<std::string> pins = split(arc, '-');
    bool named = !fields[0].empty() && !fields[1].empty() && pins.size() == 2 && !pins[0].empty() &&
                 !pins[1].empty();
    if (!named)
        throw std::runtime_error("does not split into cell/corner/kind/PIN-OUT/edge");
    if (fields[4] != "rise" && fields[4] != "fall")
        throw std::runtime_error("has edge " + fields[4] + ", not rise or fall");

    ErrorSample sample;
    sample.cell = fields[0];
    sample.related_pin = pins[0];
    sample.output_pin = pins[1];
    sample.kind = fields[2];
    sample.edge = fields[4];
    sample.label = name;
    return sample;
}

// Error of one delay or slew item against the slowest side state
double item_error_pct(const nlohmann::json& item) {
    if (!item.contains("table_ps"))
        throw std::runtime_error("has no table_ps");
    double table = 0;
    try {
        table = number_of(item["table_ps"]);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(std::string("table_ps ") + error.what());
    }

    if (!item.contains("ngspice_ps") || !item["ngspice_ps"].is_array() || item["ngspice_ps"].empty())
        throw std::runtime_error("has no list of ngspice_ps values");
    double slowest = 0;
    for (size_t i = 0; i < item["ngspice_ps"].size(); ++i) {
        try {
            double value = number_of(item["ngspice_ps"][i]);
            slowest = i == 0 ? value : std::max(slowest, value);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(fmt::format("ngspice_ps value {} {}", i + 1, error.what()));
        }
    }

    // A delay can be negative, and an error relative to it would have the wrong sign
    if (slowest <= 0)
        throw std::runtime_error(fmt::format("has a slowest ngspice_ps of {}, which allows no relative error", slowest));
    return characterise::entry_error_pct(table, slowest);
}

// Shortest text that reads back as the edge, 0.1 and 2 rather than 0.100 and 2.000
std::string edge_text(double edge) {
    return fmt::format("{}", edge);
}

// Bin labels as the report and the plots give them
std::vector<std::string> bin_labels(const std::vector<double>& edges) {
    std::vector<std::string> labels = {"< " + edge_text(edges.front())};
    for (size_t i = 1; i < edges.size(); ++i)
        labels.push_back(edge_text(edges[i - 1]) + " to " + edge_text(edges[i]));
    labels.push_back(">= " + edge_text(edges.back()));
    return labels;
}

std::string signed_percent(double percent, int decimals) {
    return fmt::format("{:+.{}f} %", percent, decimals);
}

// Single quotes for gnuplot, where a quote inside is doubled
std::string gnuplot_quoted(const std::string& text) {
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("''") : std::string(1, c);
    return result + "'";
}

}  // namespace

std::string class_name(ArcClass arc_class) {
    switch (arc_class) {
    case ArcClass::inverting_one_stage: return "inverting, one stage";
    case ArcClass::positive: return "positive unate";
    case ArcClass::non_unate: return "non-unate";
    }
    throw std::logic_error("unknown arc class");
}

ArcClass classify_arc(const std::string& timing_sense, int stages, const std::string& arc) {
    if (timing_sense == "negative_unate" && stages == 1)
        return ArcClass::inverting_one_stage;
    if (timing_sense == "positive_unate" && stages >= 2)
        return ArcClass::positive;
    if (timing_sense == "non_unate")
        return ArcClass::non_unate;
    throw std::runtime_error(fmt::format("{}: a {} arc of {} stage{} is in none of the arc classes", arc,
                                         timing_sense.empty() ? "senseless" : timing_sense, stages,
                                         stages == 1 ? "" : "s"));
}

std::vector<ClassifiedArc> classify_cells(const std::vector<characterise::CellConfig>& cells) {
    std::vector<ClassifiedArc> arcs;
    for (const auto& cell : cells) {
        kit::Subckt subckt = kit::read_subckt(cell.netlist, cell.name);
        int stages = kit::stage_count(subckt, cell.inputs, cell.outputs.front());
        for (const auto& arc : characterise::derive_arcs(cell)) {
            std::string key = arc_key(cell.name, arc.related_pin, arc.output_pin);
            arcs.push_back({cell.name, arc.related_pin, arc.output_pin, arc.timing_sense, stages,
                            classify_arc(arc.timing_sense, stages, key)});
        }
    }
    return arcs;
}

SignoffErrors read_signoff_errors(const std::string& path, const std::string& corner) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot read signoff's report");
    nlohmann::json report;
    try {
        report = nlohmann::json::parse(file);
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error(path + ": not JSON: " + error.what());
    }

    const nlohmann::json* items = nullptr;
    if (report.is_object() && report.contains("checks") && report["checks"].is_object() &&
        report["checks"].contains("arcs") && report["checks"]["arcs"].is_object() &&
        report["checks"]["arcs"].contains("items") && report["checks"]["arcs"]["items"].is_array())
        items = &report["checks"]["arcs"]["items"];
    if (!items)
        throw std::runtime_error(path + ": no list checks.arcs.items");

    SignoffErrors errors;
    for (size_t i = 0; i < items->size(); ++i) {
        const nlohmann::json& item = (*items)[i];
        if (!item.is_object() || !item.contains("name") || !item["name"].is_string())
            throw std::runtime_error(fmt::format("{}: arcs item {} has no name", path, i + 1));
        std::string name = item["name"].get<std::string>();

        try {
            // Kind first, because other kinds may name their items otherwise
            std::vector<std::string> fields = split(name, '/');
            if (fields.size() < 3)
                throw std::runtime_error("does not split into cell/corner/kind/PIN-OUT/edge");
            if (fields[2] != "delay" && fields[2] != "slew") {
                ++errors.skipped_kinds[fields[2]];
                continue;
            }

            ErrorSample sample = sample_of_name(name, fields);
            if (fields[1] != corner) {
                ++errors.skipped_corners[fields[1]];
                continue;
            }
            sample.error_pct = item_error_pct(item);
            errors.samples.push_back(sample);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(fmt::format("{}: arcs item {} ({}) {}", path, i + 1, name, error.what()));
        }
    }
    return errors;
}

std::vector<ErrorSample> twin_errors(const std::vector<characterise::TwinResult>& results) {
    std::vector<ErrorSample> samples;
    for (const auto& result : results) {
        if (!result.error.empty())
            throw std::runtime_error(result.cell + ": twin comparison could not run: " + result.error);
        for (const auto& table : result.tables) {
            std::vector<std::string> pins = split(table.arc, '>');
            if (pins.size() != 2 || pins[0].empty() || pins[0].back() != '-')
                throw std::runtime_error(result.cell + ": twin arc " + table.arc + " is not PIN->OUT");
            pins[0].pop_back();

            ErrorSample sample;
            sample.cell = result.cell;
            sample.related_pin = pins[0];
            sample.output_pin = pins[1];
            auto kind_edge = twin_tables.find(table.table);
            if (kind_edge == twin_tables.end())
                throw std::runtime_error(result.cell + ": twin table " + table.table + " is not a delay or slew");
            sample.kind = kind_edge->second.first;
            sample.edge = kind_edge->second.second;
            sample.label = fmt::format("{} {} {} (twin {})", result.cell, table.arc, table.table, table.twin_group);
            if (static_cast<int>(table.errors_pct.size()) != table.entries)
                throw std::runtime_error(sample.label + ": " + std::to_string(table.entries) + " entries but " +
                                         std::to_string(table.errors_pct.size()) + " errors");
            for (double error : table.errors_pct) {
                sample.error_pct = error;
                samples.push_back(sample);
            }
        }
    }
    return samples;
}

size_t bin_of(double value, const std::vector<double>& edges) {
    return static_cast<size_t>(std::upper_bound(edges.begin(), edges.end(), value) - edges.begin());
}

bool worse_error(double candidate, double current) {
    double size = std::fabs(candidate), current_size = std::fabs(current);
    return size > current_size || (size == current_size && candidate < current);
}

std::vector<Histogram> build_histograms(const std::vector<ErrorSample>& samples,
                                        const std::vector<ClassifiedArc>& arcs, const std::vector<double>& edges) {
    if (edges.empty() || !std::is_sorted(edges.begin(), edges.end()) ||
        std::adjacent_find(edges.begin(), edges.end()) != edges.end())
        throw std::runtime_error("bin edges must rise strictly");

    // Histograms in report order
    std::vector<Histogram> histograms;
    for (ArcClass arc_class : all_classes)
        for (const auto& kind : all_kinds)
            for (const auto& edge : all_edges)
                histograms.push_back({arc_class, kind, edge, std::vector<int>(edges.size() + 1, 0), 0, 0, 0, ""});
    std::map<std::string, ArcClass> classes;
    for (const auto& arc : arcs)
        classes[arc_key(arc.cell, arc.related_pin, arc.output_pin)] = arc.arc_class;

    std::vector<std::vector<double>> values(histograms.size());
    for (const auto& sample : samples) {
        auto found = classes.find(arc_key(sample.cell, sample.related_pin, sample.output_pin));
        if (found == classes.end())
            throw std::runtime_error(sample.label + ": arc " + sample.related_pin + "->" + sample.output_pin +
                                     " is not an arc of the cell list");
        auto kind = std::find(all_kinds.begin(), all_kinds.end(), sample.kind);
        auto edge = std::find(all_edges.begin(), all_edges.end(), sample.edge);
        if (kind == all_kinds.end() || edge == all_edges.end())
            throw std::runtime_error(sample.label + ": kind " + sample.kind + " and edge " + sample.edge +
                                     " are not delay or slew and rise or fall");
        if (!std::isfinite(sample.error_pct))
            throw std::runtime_error(sample.label + ": error is not finite");

        size_t index = ((static_cast<size_t>(found->second) * all_kinds.size() + (kind - all_kinds.begin())) *
                        all_edges.size()) + (edge - all_edges.begin());
        Histogram& histogram = histograms[index];
        ++histogram.counts[bin_of(sample.error_pct, edges)];
        if (histogram.entries == 0 || worse_error(sample.error_pct, histogram.worst_pct)) {
            histogram.worst_pct = sample.error_pct;
            histogram.worst_label = sample.label;
        }
        ++histogram.entries;
        values[index].push_back(sample.error_pct);
    }

    for (size_t i = 0; i < histograms.size(); ++i)
        if (!values[i].empty())
            histograms[i].median_pct = median(values[i]);
    return histograms;
}

std::string format_histogram_report(const std::vector<HistogramSource>& sources,
                                    const std::vector<ClassifiedArc>& arcs, const SignoffErrors& signoff,
                                    const std::string& corner, const std::string& command_line) {
    std::string text = "# Error histograms at " + corner + "\n\n";
    text += "This file is generated by `" + command_line + "`. Run the command again rather than editing it.\n\n";
    text += "We read the delay and slew items of the arcs check in signoff's `report.json` and compare our staged "
            "libraries with their twins as the twin report does. The error of a signoff item is "
            "(table - ngspice) / ngspice, where ngspice is the slowest of the side states that the item's group "
            "allows. The error of a twin entry is (ours - twin) / twin at the twin's index point. A bin holds the "
            "errors from its lower edge up to but not including its upper edge, and the two outer bins are open. "
            "The median is taken over the signed errors, and the worst is the error of largest size with its sign "
            "(the negative one where two have the same size).\n\n";

    // Skipped items
    std::vector<std::string> skipped;
    for (const auto& [kind, count] : signoff.skipped_kinds)
        skipped.push_back(fmt::format("{} {} item{}", count, kind, count == 1 ? "" : "s"));
    for (const auto& [other, count] : signoff.skipped_corners)
        skipped.push_back(fmt::format("{} delay and slew item{} of corner {}", count, count == 1 ? "" : "s", other));
    if (!skipped.empty()) {
        std::string list;
        for (size_t i = 0; i < skipped.size(); ++i)
            list += (i == 0 ? "" : i + 1 == skipped.size() ? " and " : ", ") + skipped[i];
        text += "The arcs check also held " + list + ", which are not binned.\n\n";
    }

    // Arcs and their classes
    text += "## Arc classes\n\nEach arc is classed by its sense over all side states, from the cell function, and "
            "by the stages of its cell's netlist, counted from the deepest input.\n\n";
    text += "| cell | arc | sense | stages | class |";
    for (const auto& source : sources)
        text += " " + source.count_heading + " |";
    text += "\n|---|---|---|---|---|";
    for (size_t i = 0; i < sources.size(); ++i)
        text += "---|";
    text += "\n";
    for (const auto& arc : arcs) {
        text += fmt::format("| {} | {}->{} | {} | {} | {} |", arc.cell, arc.related_pin, arc.output_pin,
                            arc.timing_sense, arc.stages, class_name(arc.arc_class));
        for (const auto& source : sources) {
            long count = std::count_if(source.samples.begin(), source.samples.end(), [&](const ErrorSample& sample) {
                return sample.cell == arc.cell && sample.related_pin == arc.related_pin &&
                       sample.output_pin == arc.output_pin;
            });
            text += fmt::format(" {} |", count);
        }
        text += "\n";
    }

    // Histograms of each source
    for (const auto& source : sources) {
        std::vector<std::string> labels = bin_labels(source.edges);
        std::string edge_list;
        for (size_t i = 0; i < source.edges.size(); ++i)
            edge_list += (i == 0 ? "" : ", ") + edge_text(source.edges[i]);
        text += fmt::format("\n## {}\n\n{} The bin edges are {} %.\n\n", source.name, source.description, edge_list);

        text += "| class | kind | edge |";
        for (const auto& label : labels)
            text += " " + label + " |";
        text += " entries | median | worst | worst item |\n|---|---|---|";
        for (size_t i = 0; i < labels.size() + 4; ++i)
            text += "---|";
        text += "\n";
        for (const auto& histogram : source.histograms) {
            text += fmt::format("| {} | {} | {} |", class_name(histogram.arc_class), histogram.kind, histogram.edge);
            for (int count : histogram.counts)
                text += fmt::format(" {} |", count);
            if (histogram.entries == 0)
                text += " 0 | | | |\n";
            else
                text += fmt::format(" {} | {} | {} | {} |\n", histogram.entries,
                                    signed_percent(histogram.median_pct, source.decimals),
                                    signed_percent(histogram.worst_pct, source.decimals), histogram.worst_label);
        }
    }
    return text;
}

std::string gnuplot_script(const HistogramSource& source, const std::string& png_path) {
    std::vector<std::string> labels = bin_labels(source.edges);
    std::string text;
    text += "set terminal pngcairo size 1600,1000 font ',9'\n";
    text += "set output " + gnuplot_quoted(png_path) + "\n";
    text += "set termoption noenhanced\n";
    text += "set style fill solid 0.6 border -1\nset boxwidth 0.9\nset key off\nset yrange [0:*]\n";
    text += "set offsets 0, 0, graph 0.05, 0\n";
    text += fmt::format("set xrange [-0.5:{}.5]\n", labels.size() - 1);

    // Tics on the bin edges, between the boxes
    text += "set xtics rotate by 45 right (";
    for (size_t i = 0; i < source.edges.size(); ++i)
        text += fmt::format("{}{} {}.5", i == 0 ? "" : ", ", gnuplot_quoted(edge_text(source.edges[i])), i);
    text += ")\n";
    text += fmt::format("set multiplot layout 3,4 title {}\n",
                        gnuplot_quoted(source.name + ": error in percent, counts per bin"));

    for (size_t h = 0; h < source.histograms.size(); ++h) {
        const Histogram& histogram = source.histograms[h];
        text += fmt::format("$counts{} << EOD\n", h);
        for (size_t i = 0; i < histogram.counts.size(); ++i)
            text += fmt::format("{} {}\n", i, histogram.counts[i]);
        text += "EOD\n";

        // Whole counts only on the count axis
        int highest = *std::max_element(histogram.counts.begin(), histogram.counts.end());
        text += highest < 10 ? "set ytics 1\n" : "set ytics autofreq\n";
        text += fmt::format("set title {}\n", gnuplot_quoted(fmt::format("{}: {} {} ({} entries)",
                                                                         class_name(histogram.arc_class),
                                                                         histogram.kind, histogram.edge,
                                                                         histogram.entries)));
        text += fmt::format("plot $counts{} using 1:2 with boxes\n", h);
    }
    text += "unset multiplot\n";
    return text;
}

}  // namespace huceff::checks
