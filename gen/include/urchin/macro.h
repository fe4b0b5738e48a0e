// A laid-out cell as its LEF macro tells it (the generator's own LEF): size, pin shapes,
// obstructions. Composition (compose.cpp) places cells by what their views promise.
#pragma once
#include <istream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "urchin/geom.h"

namespace urchin {

struct Macro {
  std::string name;
  Coord width = 0, height = 0;
  std::map<std::string, std::vector<Shape>> pins;  // pin -> its port shapes (net = pin)
  std::set<std::string> outputs;
  std::vector<Shape> obs;                          // net ""
  // Metal2 stubs of a pin: the vertical wires, at least Metal2-wide (a termination's bar
  // is wider), where a Via2 can land.
  std::vector<Rect> stubs(const std::string& pin, Coord m2_wire) const;
};

// Reads one MACRO from a LEF file written by urchin-gen; a malformed or foreign file
// throws Error naming the file and line.
Macro read_macro(const std::string& path, const std::string& cell);
Macro parse_macro(std::istream& in, const std::string& path, const std::string& cell);

}  // namespace urchin
