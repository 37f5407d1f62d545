// Finding the table of one timing arc in a library
#pragma once

#include "liberty/library.h"

#include <optional>
#include <string>

namespace huceff::nldm {

// The timing group on pin `to` whose related_pin names `from`. With `when`, the first group whose
// condition holds in the same states (A&B finds a group when "B&A"). Without it, the one group
// without a condition, or the only group. Throws std::runtime_error naming the missing cell, pin,
// arc or condition, a garbled condition, or the groups to choose from.
const liberty::TimingGroup& find_timing(const liberty::Library& library, const std::string& cell,
                                        const std::string& from, const std::string& to,
                                        const std::optional<std::string>& when);

// Throws std::runtime_error naming time_unit or capacitive_load_unit when the library lacks it,
// as the slew and load of a lookup are given in those units
void check_units(const liberty::Library& library);

// One named table of that group; throws std::runtime_error when the group lacks it
const liberty::Table& find_table(const liberty::TimingGroup& timing, const std::string& table,
                                 const std::string& arc_name);

}  // namespace huceff::nldm
