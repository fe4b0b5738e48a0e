// Geometry check of the solved slice with Boost.Polygon, before anything is written:
// the rules the SMT model encodes (width, spacing, via enclosure, area), re-measured on
// the drawn shapes. A disagreement means the model is wrong.
#pragma once
#include <string>
#include <vector>

#include "urchin/geom.h"
#include "urchin/rules.h"

namespace urchin {

struct Violation {
  std::string rule;     // deck name: M1.b, Mn.b, V1.c1 ...
  std::string message;  // one line, boxes in um
};

// own: the generator's shapes; device: kit PCell metal (trusted, only used as neighbours
// and as enclosing metal). Shapes of one device are not checked against each other.
std::vector<Violation> check_geometry(const std::vector<Shape>& own, const std::vector<Shape>& device,
                                      const SliceRules& r);

}  // namespace urchin
