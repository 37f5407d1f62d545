// NLDM table lookup with extrapolation flags
#pragma once

#include "liberty/library.h"

#include <array>
#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace huceff::nldm {

// Lookup failure, with the place of the table in its file
class LookupError : public std::runtime_error {
public:
    LookupError(const liberty::Location& where, const std::string& message);
    liberty::Location where;
};

enum class Extrapolation { None, Below, Above };

// One table entry that the value was formed from
struct Entry {
    std::size_t index_1 = 0;  // row, position in index_1
    std::size_t index_2 = 0;  // column, position in index_2 (0 for a table of fewer dimensions)
    double value = 0;
    double weight = 0;
};

struct Result {
    double value = 0;
    Extrapolation slew = Extrapolation::None;
    Extrapolation load = Extrapolation::None;
    std::array<Entry, 4> entries{};
    std::size_t entry_count = 0;  // 4 for two axes, 2 for one, 1 for a scalar table

    bool extrapolated() const { return slew != Extrapolation::None || load != Extrapolation::None; }
};

// The physical quantity behind one table variable
enum class Quantity { Slew, Load };

// A table checked once and ready for lookups at (input slew, load) in library units.
// The variables may come in either order, and a table of one variable or none
// (scalar) is allowed. The table must outlive the lookup.
class Lookup {
public:
    explicit Lookup(const liberty::Table& table);  // throws LookupError
    explicit Lookup(liberty::Table&&) = delete;  // it keeps a pointer to the table

    Result at(double slew, double load) const;  // throws LookupError on a NaN or negative argument or value

    const liberty::Table& table() const { return *table_; }
    std::size_t dimensions() const { return quantities_.size(); }
    Quantity quantity(std::size_t axis) const { return quantities_.at(axis); }

private:
    const liberty::Table* table_;
    std::vector<Quantity> quantities_;  // of variable_1, variable_2
};

// One-shot form of Lookup(table).at(slew, load)
Result lookup(const liberty::Table& table, double slew, double load);

// Liberty variable name to quantity; throws std::invalid_argument for another variable
Quantity quantity_of(const std::string& variable);

const char* name_of(Extrapolation extrapolation);  // "none", "below", "above"

}  // namespace huceff::nldm
