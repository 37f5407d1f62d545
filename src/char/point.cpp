// Point keys
#include "char/point.h"

#include <fmt/format.h>

namespace huceff::characterise {

std::string format_value(double value) {
    return fmt::format("{:.6g}", value);
}

std::string Point::key() const {
    return fmt::format("{}/{}:{}:s{}:{}:{}", related_pin, output_pin, output_edge, state, format_value(slew),
                       format_value(load));
}

}  // namespace huceff::characterise
