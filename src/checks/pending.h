// signoff/pending: the one list of unmet figures
#pragma once

#include <string>
#include <vector>

namespace huceff::checks {

struct PendingRow {
    std::string key;
    std::string reason;
    int line = 0;
};

// Rows of KEY and reason. Blank lines and # comments are skipped, and a * in CHECK is an error.
std::vector<PendingRow> read_pending(const std::string& path);

// True where a row of the library leaves the cell out at the corner (NAME:liberty:CELL/CORNER/present,
// where a * in NAME or ITEM matches any text). The library is the name of signoff's configuration.
bool lists_cell_absent(const std::vector<PendingRow>& rows, const std::string& library, const std::string& cell,
                       const std::string& corner);

// Key of the first row that leaves the cell out at the corner, either as above or as the plan's
// plan:cells:CELL of a cell not built yet; empty where no row does
std::string absence_key(const std::vector<PendingRow>& rows, const std::string& library, const std::string& cell,
                        const std::string& corner);

// Rows that name an accuracy check, which may never stand in the list whatever their reason
std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow>& rows);

}  // namespace huceff::checks
