// Probe sample: the choice of probes, its file and the digest of the decks
#include "char/probe_sample.h"

#include "char/run.h"
#include "char/toml_file.h"
#include "common/text_file.h"
#include "common/sha256.h"
#include "common/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace huceff::characterise {

namespace {

constexpr size_t largest_per_table = 4;

Probe last_centre(const Grid& grid) {
    if (grid.slews.size() < 2 || grid.loads.size() < 2)
        throw std::runtime_error(fmt::format("a grid of {} by {} points has no last interval", grid.slews.size(),
                                             grid.loads.size()));
    return cell_centre(grid, grid.slews.size() - 2, grid.loads.size() - 2);
}

// A TOML basic string of a table name
std::string quoted(const std::string& text) {
    for (char c : text)
        if (c == '"' || c == '\\' || static_cast<unsigned char>(c) < 0x20)
            throw std::runtime_error(fmt::format("table name '{}' holds a quote, backslash or control character", text));
    return "\"" + text + "\"";
}

// The model file below the kit root, so that checkouts on the same kit agree
std::string model_name(const std::string& models) {
    const char* root = std::getenv("PDK_ROOT");
    if (root && *root) {
        fs::path relative = fs::path(models).lexically_relative(root);
        if (!relative.empty() && *relative.begin() != "..") return relative.string();
    }
    return models;
}

// A line's words, a quoted word whole and without its quotes
std::vector<std::string> words_of(const std::string& line) {
    std::vector<std::string> words;
    size_t at = 0;
    while (true) {
        at = line.find_first_not_of(" \t\r", at);
        if (at == std::string::npos) return words;
        size_t end;
        if (line[at] == '"' || line[at] == '\'') {
            end = line.find(line[at], at + 1);
            if (end == std::string::npos) end = line.size();
            words.push_back(line.substr(at + 1, end - at - 1));
            ++end;
        } else {
            end = line.find_first_of(" \t\r", at);
            if (end == std::string::npos) end = line.size();
            words.push_back(line.substr(at, end - at));
        }
        at = end;
    }
}

// Every file that a model section reaches through .include, .inc and .lib FILE SECTION, depth first
// in the order of the lines, each once by its path below the model file's folder and its bytes.
// A file included whole contributes the lines outside its own .lib sections, as in ngspice.
class ModelIncludes {
public:
    using Add = std::function<void(const std::string&, const std::string&)>;

    ModelIncludes(const std::string& models, Add add)
        : top_(fs::absolute(models).lexically_normal()), folder_(top_.parent_path()), add_(std::move(add)) {
        hashed_.insert(top_.string());
    }

    void follow(const fs::path& file, const std::string& section) {
        if (!followed_.insert({file.string(), lower(section)}).second) return;
        std::string text = read_text(file.string());
        if (hashed_.insert(file.string()).second) {
            add_("included file", file.lexically_relative(folder_).string());
            add_("included bytes", text);
        }

        std::istringstream lines(text);
        std::string line, inside;
        bool found = section.empty();
        int number = 0;
        while (std::getline(lines, line)) {
            ++number;
            size_t first = line.find_first_not_of(" \t");
            if (first == std::string::npos || line[first] != '.') continue;
            auto words = words_of(line);
            std::string keyword = lower(words[0]);

            // Section bounds
            if (keyword == ".lib" && words.size() == 2) {
                inside = lower(words[1]);
                found = found || inside == lower(section);
                continue;
            }
            if (keyword == ".endl") {
                inside.clear();
                continue;
            }
            if (inside != lower(section)) continue;

            // References
            if (keyword != ".include" && keyword != ".inc" && keyword != ".lib") continue;
            std::string where = fmt::format("{}:{}", file.string(), number);
            if (keyword != ".lib") {
                if (words.size() != 2) throw std::runtime_error(where + ": an include names no single file");
                follow(included(words[1], file, where), "");
            } else {
                if (words.size() != 3) throw std::runtime_error(where + ": a .lib names no file and section");
                follow(included(words[1], file, where), words[2]);
            }
        }
        if (!found) throw std::runtime_error(fmt::format("{}: no section {}", file.string(), section));
    }

    const fs::path& top() const { return top_; }

private:
    static fs::path included(const std::string& name, const fs::path& from, const std::string& where) {
        fs::path path = (from.parent_path() / name).lexically_normal();
        if (!fs::is_regular_file(path))
            throw std::runtime_error(fmt::format("{}: the included file {} is missing", where, name));
        return path;
    }

    fs::path top_;
    fs::path folder_;
    Add add_;
    std::set<std::string> hashed_;
    std::set<std::pair<std::string, std::string>> followed_;
};

SampleProbe read_probe(const toml::node& node, const std::string& where) {
    const auto* probe = node.as_table();
    if (!probe) throw std::runtime_error(where + " is not a table");
    check_keys(*probe, {"table", "slew", "load", "share"}, where);
    for (const char* key : {"table", "slew", "load", "share"})
        if (!probe->contains(key)) throw std::runtime_error(fmt::format("{}: no {}", where, key));

    SampleProbe sample;
    auto table = (*probe)["table"].value<std::string>();
    if (!table || table->empty()) throw std::runtime_error(fmt::format("{}: table is not a name", where));
    sample.table = *table;
    sample.slew = read_index_value(*probe->get("slew"), "slew", where);
    sample.load = read_index_value(*probe->get("load"), "load", where);

    auto share = (*probe)["share"].value<double>();
    if (!share) throw std::runtime_error(fmt::format("{}: share is not a number", where));
    if (!std::isfinite(*share) || *share < 0)
        throw std::runtime_error(fmt::format("{}: share is {}, not a finite value of zero or more", where, *share));
    sample.share = *share;
    return sample;
}

}  // namespace

std::vector<PinnedProbe> read_pinned(const std::string& path, const std::vector<std::string>& cells) {
    toml::table root = parse_toml(path);
    check_keys(root, {"probe"}, path);
    const auto* probes = root["probe"].as_array();
    if (!probes || probes->empty()) throw std::runtime_error(fmt::format("{}: no [[probe]] tables", path));

    std::vector<PinnedProbe> pinned;
    for (size_t i = 0; i < probes->size(); ++i) {
        const toml::node& node = *probes->get(i);
        std::string where = fmt::format("{}: probe[{}]", place_of(path, node), i);
        const auto* probe = node.as_table();
        if (!probe) throw std::runtime_error(where + " is not a table");
        check_keys(*probe, {"corner", "cell", "table", "slew", "load", "why"}, where);

        auto text = [&](const char* key) {
            auto value = (*probe)[key].value<std::string>();
            if (!value || value->empty()) throw std::runtime_error(fmt::format("{}: {} is missing or empty", where, key));
            return *value;
        };
        PinnedProbe entry;
        entry.corner = text("corner");
        entry.cell = text("cell");
        entry.table = text("table");
        text("why");
        for (const char* key : {"slew", "load"})
            if (!probe->contains(key)) throw std::runtime_error(fmt::format("{}: no {}", where, key));
        entry.slew = read_index_value(*probe->get("slew"), "slew", where);
        entry.load = read_index_value(*probe->get("load"), "load", where);
        if (std::find(cells.begin(), cells.end(), entry.cell) == cells.end())
            throw std::runtime_error(fmt::format("{}: no cell {}", where, entry.cell));
        entry.place = place_of(path, node);
        pinned.push_back(entry);
    }
    return pinned;
}

std::vector<SampleProbe> select_probes(const Grid& grid, const std::vector<ProbeError>& probes, const Tolerance& limit) {
    if (probes.empty()) throw std::runtime_error("a table without probes");

    // Largest share first, equal shares in the order of the list
    std::vector<std::pair<double, const ProbeError*>> ranked;
    for (const auto& probe : probes) {
        double share = error_share(probe.simulated, probe.interpolated, limit);
        if (!std::isfinite(share))
            throw std::runtime_error(fmt::format("{}: no finite error at slew {} and load {}", probe.table,
                                                 format_value(probe.slew), format_value(probe.load)));
        ranked.push_back({share, &probe});
    }
    std::stable_sort(ranked.begin(), ranked.end(), [](const auto& a, const auto& b) { return a.first > b.first; });

    // The largest, then the centre of the last interval where they lack it
    Probe centre = last_centre(grid);
    auto is_centre = [&](const ProbeError& probe) {
        return probe.kind == ProbeKind::centre && probe.slew == centre.slew && probe.load == centre.load;
    };
    std::vector<SampleProbe> chosen;
    bool has_centre = false;
    for (size_t i = 0; i < ranked.size() && i < largest_per_table; ++i) {
        const ProbeError& probe = *ranked[i].second;
        chosen.push_back({probe.table, probe.slew, probe.load, ranked[i].first});
        has_centre = has_centre || is_centre(probe);
    }
    if (!has_centre) {
        auto found = std::find_if(ranked.begin(), ranked.end(), [&](const auto& entry) { return is_centre(*entry.second); });
        if (found == ranked.end())
            throw std::runtime_error(fmt::format("{}: no probe at the centre of the last interval", probes.front().table));
        chosen.push_back({found->second->table, centre.slew, centre.load, found->first});
    }
    return chosen;
}

CellSample draw_sample(const DeckSetup& setup, const Grid& grid, const Results& results, const Tolerance& limit) {
    CellSample sample{grid, deck_digest(setup, grid), {}};
    for (const auto& probes : cell_probe_errors(setup, grid, results)) {
        auto chosen = select_probes(grid, probes, limit);
        sample.probes.insert(sample.probes.end(), chosen.begin(), chosen.end());
    }
    return sample;
}

Samples read_samples(const std::string& path, const std::string& corner) {
    Samples samples;
    toml::table root = parse_toml(path);
    if (!root.contains(corner)) return samples;
    const auto* corner_table = root[corner].as_table();
    if (!corner_table) throw std::runtime_error(fmt::format("{}: {} is not a table", place_of(path, *root.get(corner)), corner));

    for (const auto& [key, node] : *corner_table) {
        std::string name(key.str());
        std::string where = fmt::format("{}: {}.{}", place_of(path, node), corner, name);
        const auto* cell = node.as_table();
        if (!cell) throw std::runtime_error(where + " is not a table");
        check_keys(*cell, {"index_1", "index_2", "digest", "probes"}, where);

        CellSample sample;
        sample.index = {read_index(*cell, "index_1", where), read_index(*cell, "index_2", where)};
        auto digest = (*cell)["digest"].value<std::string>();
        if (!digest || digest->size() != 64 || digest->find_first_not_of("0123456789abcdef") != std::string::npos)
            throw std::runtime_error(fmt::format("{}: digest is missing or not 64 hex digits", where));
        sample.digest = *digest;

        const auto* probes = (*cell)["probes"].as_array();
        if (!probes || probes->empty()) throw std::runtime_error(fmt::format("{}: probes is missing or empty", where));
        for (size_t i = 0; i < probes->size(); ++i) {
            const toml::node& probe = *probes->get(i);
            sample.probes.push_back(read_probe(probe, fmt::format("{}: {}.{}.probes[{}]", place_of(path, probe), corner, name, i)));
        }
        samples[name] = sample;
    }
    return samples;
}

void write_samples(const std::string& path, const std::string& corner, const Samples& samples,
                   const std::string& command) {
    // Other cells and corners of an existing file stay as they are
    std::map<std::string, Samples> corners;
    for (const auto& other : corners_in(path)) corners[other] = read_samples(path, other);
    for (const auto& [cell, sample] : samples) corners[corner][cell] = sample;

    std::string text = fmt::format(
        "# Probe sample of the full grid check, generated by `{}`; `huceff char --check-probes` simulates it again.\n"
        "# index_1 and index_2 are the grid it was drawn on, digest the SHA-256 of what decides the cell's tables,\n"
        "# and share each probe's share of the specification's limit in that check.\n",
        command);
    for (const auto& [corner_name, cells] : corners)
        for (const auto& [cell, sample] : cells) {
            text += fmt::format("\n[{}.{}]\nindex_1 = {}\nindex_2 = {}\ndigest = \"{}\"\nprobes = [\n", corner_name, cell,
                                format_index(sample.index.slews), format_index(sample.index.loads), sample.digest);
            for (const auto& probe : sample.probes)
                text += fmt::format("    {{ table = {}, slew = {}, load = {}, share = {:.6g} }},\n", quoted(probe.table),
                                    format_value(probe.slew), format_value(probe.load), probe.share);
            text += "]\n";
        }
    replace_file(path, text);
}

std::string deck_digest(const DeckSetup& setup, const Grid& grid) {
    // Each part with its name and length, so that no two sets of parts give the same bytes
    Sha256 hash;
    auto add = [&](const std::string& name, const std::string& bytes) {
        hash.update(fmt::format("{} {}\n", name, bytes.size()));
        hash.update(bytes);
    };
    add("netlist", read_text(setup.netlist));
    add("chunk.sp", setup.chunk_template);
    add("point.sp", setup.point_template);
    add("spiceinit", setup.spiceinit);
    add("models", model_name(setup.models));
    add("model file", read_text(setup.models));
    add("section", setup.section);
    ModelIncludes includes(setup.models, add);
    includes.follow(includes.top(), setup.section);

    // The decks name the netlist and the models by a fixed word, as their places differ between checkouts
    DeckSetup fixed = setup;
    fixed.netlist = "netlist";
    fixed.models = "models";
    add("decks", render_deck(fixed, missing_points(setup, grid_probes(grid), {}), "digest", 1));
    return hash.hex();
}

std::string sample_mismatch(const Samples& samples, const DeckSetup& setup, const Grid& grid, const std::string& path) {
    const std::string& cell = setup.cell.name;
    auto found = samples.find(cell);
    if (found == samples.end()) return fmt::format("{}: no probe sample at {} in {}", cell, setup.corner, path);
    const CellSample& sample = found->second;

    if (sample.index.slews != grid.slews || sample.index.loads != grid.loads)
        return fmt::format("{}: the probe sample in {} was drawn on another index than the committed grid", cell, path);
    std::string digest = deck_digest(setup, grid);
    if (digest != sample.digest)
        return fmt::format("{}: the netlist, deck templates, models or step settings changed since the probe sample in {} "
                           "was drawn (digest {} there, {} now)",
                           cell, path, sample.digest, digest);

    // Every probe on a written table, and every written table with its last centre
    auto tables = written_tables(setup);
    Probe centre = last_centre(grid);
    for (const auto& probe : sample.probes)
        if (std::none_of(tables.begin(), tables.end(), [&](const WrittenTable& table) { return table.name == probe.table; }))
            return fmt::format("{}: the probe sample in {} names the table {}, which the cell does not write", cell, path,
                               probe.table);
    for (const auto& table : tables)
        if (std::none_of(sample.probes.begin(), sample.probes.end(), [&](const SampleProbe& probe) {
                return probe.table == table.name && probe.slew == centre.slew && probe.load == centre.load;
            }))
            return fmt::format("{}: the probe sample in {} has no probe of {} at the centre of the last interval", cell,
                               path, table.name);
    return "";
}

}  // namespace huceff::characterise
