// Composition: a cell whose schematic instantiates laid-out slices (the 1:2 DEMUX) is a
// row of those slices abutted on their shared rails and bias line, plus one glue slice
// for the top level's own devices. z3 chooses the order of the slices and, for each net
// between slices, one Metal3 track and the Metal2 pin stub of each slice where its Via2
// lands.
#pragma once
#include <string>
#include <vector>

#include "urchin/footprint.h"
#include "urchin/netlist.h"
#include "urchin/power.h"
#include "urchin/slice.h"

namespace urchin {

struct ComposeResult {
  bool sat = false;
  Drawing own;    // the composite's own shapes (glue slice, Metal3, Via2, labels) and placements
  Drawing view;   // own plus the children's pins and obstructions: what the LEF tells
  std::vector<std::string> order;  // blocks left to right
  std::vector<std::string> core;   // unsat core names when !sat
  std::vector<Shape> landing;      // child Metal2 the row's vias land on or keep clear of (for the geometry check)
  std::vector<Shape> rails;        // the slices' Metal1 rails, under the power stacks' Via1 (for the geometry check)
  PowerStraps power;               // straps over the rails and their via stacks
  int sites = 0;
  std::size_t devices = 0;
  double seconds = 0;
  double row_units = 0;            // z3 resource units the row's solve spent ("rlimit count")
};

// z3 resource units (work, not time: the same on every machine) each check of the row's
// solve may spend: its optimiser's and, when that finds no row, the core's solver's. About
// 10x the most a composition of the library spends ("rlimit count": ecl_demux12 38.8e6, its
// order free; ecl_demux14 26.4e6, its order fixed; ecl_div4 1.2e6): room for a row to grow,
// and a bound on one that would otherwise search without end. z3 reads 0 as no limit.
constexpr unsigned kRowRlimit = 400000000;

// The row's solve that reached its resource limit (z3 answered unknown): no row found, none
// refuted. Its message is the one line the generator prints.
std::string row_limit_message(const std::string& cell, unsigned rlimit, const std::string& reason);

// Every shape the geometry check measures the composite's own shapes against: the PCell
// metal of its glue, the slices' Metal2 the row lands on or keeps clear of, their rails.
std::vector<Shape> check_neighbours(const ComposeResult& res);

// cells_dir holds build/cells/<child>/<child>.lef and .gds; out_dir is where the
// composite's script will live (child GDS paths are written relative to it).
// rlimit bounds the row's solve; reaching it is an Error (row_limit_message), never a row
// or an unsat core.
ComposeResult compose_cell(const Composite& c, const std::string& cells_dir, const std::string& out_dir,
                           const FootprintLib& lib, const SliceTemplate& t, const SliceRules& r,
                           unsigned rlimit = kRowRlimit);

}  // namespace urchin
