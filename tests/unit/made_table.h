// Slew-by-load tables built in code
#pragma once

#include "liberty/library.h"

#include <functional>
#include <vector>

// Values f(slew, load) over the two indexes, named cell_rise
inline huceff::liberty::Table make_table(const std::vector<double>& slews, const std::vector<double>& loads,
                                         const std::function<double(double, double)>& f) {
    huceff::liberty::Table table;
    table.name = "cell_rise";
    table.template_name = "made";
    table.variables = {"input_net_transition", "total_output_net_capacitance"};
    table.indexes = {slews, loads};
    for (double slew : slews)
        for (double load : loads)
            table.values.push_back(f(slew, load));
    return table;
}
