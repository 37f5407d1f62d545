// Merge of several Liberty libraries into one
#include "liberty/merge.h"

#include <algorithm>
#include <stdexcept>
#include <utility>

namespace huceff::liberty {

namespace {

using HeaderItems = std::vector<std::pair<std::string, std::string>>;

[[noreturn]] void refuse(const std::string& message) {
    throw std::runtime_error("cannot merge: " + message);
}

bool is_missing(const Library& library, const std::string& item) {
    return std::find(library.missing.begin(), library.missing.end(), item) != library.missing.end();
}

// Every header item as text, "unset" where the file does not set it
HeaderItems header_items(const Library& library) {
    const Header& header = library.header;
    HeaderItems items;
    auto add = [&](const std::string& name, const std::string& text) {
        items.emplace_back(name, is_missing(library, name) ? "unset" : text);
    };

    const std::pair<const char*, std::string> texts[] = {
        {"time_unit", header.time_unit},
        {"voltage_unit", header.voltage_unit},
        {"current_unit", header.current_unit},
        {"leakage_power_unit", header.leakage_power_unit},
    };
    const std::pair<const char*, double> numbers[] = {
        {"input_threshold_pct_rise", header.input_threshold_pct_rise},
        {"input_threshold_pct_fall", header.input_threshold_pct_fall},
        {"output_threshold_pct_rise", header.output_threshold_pct_rise},
        {"output_threshold_pct_fall", header.output_threshold_pct_fall},
        {"slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise},
        {"slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall},
        {"slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise},
        {"slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall},
        {"slew_derate_from_library", header.slew_derate_from_library},
        {"nom_process", header.nom_process},
        {"nom_voltage", header.nom_voltage},
        {"nom_temperature", header.nom_temperature},
    };
    for (const auto& [name, text] : texts)
        add(name, text);
    add("capacitive_load_unit", number_text(header.capacitive_load_scale) + " " + header.capacitive_load_unit);
    for (const auto& [name, number] : numbers)
        add(name, number_text(number));
    add("default_operating_conditions", header.default_operating_conditions);

    std::string voltages;
    for (const auto& [name, voltage] : library.voltage_map)
        voltages += (voltages.empty() ? "" : ", ") + name + " " + number_text(voltage);
    items.emplace_back("voltage_map", voltages.empty() ? "none" : voltages);

    std::string condition_names;
    for (const OperatingConditions& conditions : header.operating_conditions)
        condition_names += (condition_names.empty() ? "" : ", ") + conditions.name;
    add("operating_conditions", condition_names);
    for (const OperatingConditions& conditions : header.operating_conditions) {
        const std::string prefix = "operating_conditions " + conditions.name + " ";
        add(prefix + "process", number_text(conditions.process));
        add(prefix + "voltage", number_text(conditions.voltage));
        add(prefix + "temperature", number_text(conditions.temperature));
        add(prefix + "tree_type", conditions.tree_type);
    }
    return items;
}

const std::string* find_item(const HeaderItems& items, const std::string& name) {
    for (const auto& [item, text] : items)
        if (item == name)
            return &text;
    return nullptr;
}

// Every differing item, first file's order, then items only the second has
void compare_headers(const HeaderItems& first_items, const std::string& first_path, const Library& other,
                     const std::string& other_path) {
    const HeaderItems other_items = header_items(other);
    std::string differences;
    auto differ = [&](const std::string& item, const std::string& first_text, const std::string& other_text) {
        differences += "\n  " + item + " is '" + first_text + "' in " + first_path + " and '" + other_text + "' in " +
                       other_path;
    };

    for (const auto& [item, text] : first_items) {
        const std::string* other_text = find_item(other_items, item);
        if (!other_text)
            differ(item, text, "absent");
        else if (*other_text != text)
            differ(item, text, *other_text);
    }
    for (const auto& [item, text] : other_items)
        if (!find_item(first_items, item))
            differ(item, "absent", text);

    if (!differences.empty())
        refuse("headers differ" + differences);
}

}  // namespace

Library merge_libraries(const std::vector<std::string>& paths, const std::string& name) {
    if (paths.empty())
        refuse("no input libraries");
    if (name.empty())
        refuse("the merged library needs a name");

    Library merged;
    merged.name = name;
    std::string file_list;
    for (const std::string& path : paths)
        file_list += (file_list.empty() ? "" : ", ") + path;
    merged.comments.push_back("Generated by huceff merge from " + file_list + " for mapping only; do not edit.");

    HeaderItems first_items;
    std::vector<std::string> cell_sources;  // input of each merged cell
    std::vector<std::string> template_sources;  // input of each merged template
    for (std::size_t i = 0; i < paths.size(); ++i) {
        const std::string& path = paths[i];
        Library library = read_library(path);

        // A group the model does not hold would be lost in the merged file
        if (!library.skipped.empty())
            refuse(path + " has groups the library model does not hold, first " + library.skipped.front());
        if (library.cells.empty())
            refuse(path + " holds no cell");

        if (i == 0) {
            merged.header = library.header;
            merged.voltage_map = library.voltage_map;
            merged.missing = library.missing;
            first_items = header_items(library);
        } else {
            compare_headers(first_items, paths.front(), library, path);
        }

        for (TableTemplate& table_template : library.templates) {
            for (std::size_t known = 0; known < merged.templates.size(); ++known)
                if (merged.templates[known].power == table_template.power &&
                    merged.templates[known].name == table_template.name)
                    refuse(std::string(table_template.power ? "power_lut_template " : "lu_table_template ") +
                           table_template.name + " is given in " + template_sources[known] + " and " + path);
            merged.templates.push_back(std::move(table_template));
            template_sources.push_back(path);
        }

        for (Cell& cell : library.cells) {
            for (std::size_t known = 0; known < merged.cells.size(); ++known)
                if (merged.cells[known].name == cell.name)
                    refuse("cell " + cell.name + " is given in " + cell_sources[known] + " and " + path);
            merged.cells.push_back(std::move(cell));
            cell_sources.push_back(path);
        }

        for (const std::string& comment : library.comments)
            merged.comments.push_back(path + ": " + comment);
    }
    return merged;
}

}  // namespace huceff::liberty
