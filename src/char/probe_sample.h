// The probe sample that the full grid check draws and CI simulates again
#pragma once

#include "char/grid.h"
#include "char/refinement.h"

#include <map>
#include <string>
#include <vector>

namespace huceff::characterise {

// One cell's sample, with what it was drawn on
struct CellSample {
    Grid index;
    std::string digest;  // deck_digest at the full check
    std::vector<SampleProbe> probes;
};

using Samples = std::map<std::string, CellSample>;  // by cell

// cells/pinned_probes.toml, one [[probe]] table each with corner, cell, table, slew, load and why it
// was pinned. A missing file, a missing or unknown key and a cell not among `cells` throw.
std::vector<PinnedProbe> read_pinned(const std::string& path, const std::vector<std::string>& cells);

// Probes of one table that the sample keeps: the four of largest share, the earlier in the list
// on equal shares, and the centre of the last slew and last load interval. A table without
// that centre among its probes throws.
std::vector<SampleProbe> select_probes(const Grid& grid, const std::vector<ProbeError>& probes, const Tolerance& limit);

// A cell's sample from the probes of its written tables, judged on the cell's results
CellSample draw_sample(const DeckSetup& setup, const Grid& grid, const Results& results, const Tolerance& limit);

// cells/probes.toml, one table per corner and cell
Samples read_samples(const std::string& path, const std::string& corner);

// Writes the samples into the corner, keeping the file's other cells and corners
void write_samples(const std::string& path, const std::string& corner, const Samples& samples,
                   const std::string& command);

// SHA-256 over what decides a cell's tables: the netlist's bytes, the deck templates, the model
// file's name below the kit root with its bytes and section, every file that section includes by
// its path below the model file's folder with its bytes, and the rendered decks of every grid
// point, which hold each point's step and stop. A missing included file throws.
std::string deck_digest(const DeckSetup& setup, const Grid& grid);

// Why a cell's sample cannot stand for its deck and grid now, empty when it can
std::string sample_mismatch(const Samples& samples, const DeckSetup& setup, const Grid& grid, const std::string& path);

}  // namespace huceff::characterise
