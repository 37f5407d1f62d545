// Helpers shared by the twin and monotonicity tests
#pragma once

#include "char/cell_config.h"

#include <gtest/gtest.h>

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

// An action that must throw, with each part in its message
inline void expect_error_naming(const std::function<void()>& action, const std::string& label,
                                const std::vector<std::string>& parts) {
    try {
        action();
        FAIL() << "no exception for " << label;
    } catch (const std::runtime_error& error) {
        std::string text = error.what();
        for (const auto& part : parts)
            EXPECT_NE(text.find(part), std::string::npos) << part << " in " << text;
    }
}

// A cell of the list with its name and twin only
inline huceff::characterise::CellConfig config(const std::string& name, const std::string& twin) {
    huceff::characterise::CellConfig cell;
    cell.name = name;
    cell.twin = twin;
    return cell;
}
