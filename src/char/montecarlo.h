// Monte Carlo sigma of a characterised cell
#pragma once

#include <string>
#include <vector>

#include "char/cellchar.h"
#include "char/sigma.h"
#include "liberty/model.h"
#include "run/pool.h"

namespace fsig {

// Sample count and first seed, from the [montecarlo] table of cells.toml
struct MonteCarloPlan {
    long seed = 0;               // sample k draws with seed + k
    std::size_t samples = 0;
};
MonteCarloPlan read_montecarlo_plan(const std::string& cells_path);

// Moments and sigma of one table entry
struct SigmaEntry {
    std::string related_pin;
    std::string timing_sense;
    std::string when;
    std::string kind;            // cell_rise, cell_fall, rise_transition, fall_transition
    double slew = 0.0;           // ns
    double load = 0.0;           // pF
    double nominal = 0.0;        // ns, the nominal table value
    Moments moments;             // ns
    Sigma sigma;                 // ns
};

struct MonteCarloResult {
    Cell cell;                   // the nominal cell with an early and late sigma table beside every table
    std::vector<SigmaEntry> entries;
};

// Deck of sample k: every side state at every sigma point, on the mismatch section with seed plan.seed + k
Deck render_sample_deck(const CharSetup& setup, const DeckSpec& spec, const MonteCarloPlan& plan, std::size_t sample);

// Sigma grid of a cell: the 4 by 4 sub-grid of its axes
Axes sigma_axes(const Axes& axes);

// A path that a command reads or writes, with its role for messages (the netlist, the output)
struct RolePath {
    std::string role;
    std::string path;
};

// File that fsig mc writes into every deck folder it makes. A folder without it is never cleared.
constexpr const char* deck_folder_marker = ".fsig-mc-decks";

// Refuse a deck folder that is, holds or lies inside one of the paths, that exists but was not made by
// fsig mc, or in which no file can be made
void check_deck_folder(const std::string& deck_folder, const std::vector<RolePath>& paths);

// Make the deck folder, or clear one that fsig mc made of its marker and sample-K.sp files only, and
// mark it again
void prepare_deck_folder(const std::string& deck_folder);

// Render every sample deck into deck_folder (sample-K.sp), run them on the pool, and add the sigma of every
// table of the nominal cell. The setup's section must be the mismatch section and its drive measured.
// A count of finished samples is printed at every tenth.
MonteCarloResult run_montecarlo(const CharSetup& setup, const Axes& axes, const Cell& nominal,
                                const MonteCarloPlan& plan, const std::string& deck_folder, const DeckPool& pool);

// Add early and late sigma tables from per-sample timing groups on the sigma grid, one vector of groups per sample
MonteCarloResult estimate_sigma(const Cell& nominal, const Axes& sigma_grid,
                                const std::vector<std::vector<TimingGroup>>& samples);

}  // namespace fsig
