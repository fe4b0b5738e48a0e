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
};

// cells_dir holds build/cells/<child>/<child>.lef and .gds; out_dir is where the
// composite's script will live (child GDS paths are written relative to it).
ComposeResult compose_cell(const Composite& c, const std::string& cells_dir, const std::string& out_dir,
                           const FootprintLib& lib, const SliceTemplate& t, const SliceRules& r);

}  // namespace urchin
