// Integer geometry in database units (1 dbu = 1 nm); microns only at file boundaries.
#pragma once
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <string>
#include <tuple>

namespace urchin {

using Coord = std::int64_t;

inline Coord um_to_nm(double um) { return static_cast<Coord>(std::llround(um * 1000.0)); }
std::string nm_to_um(Coord nm);  // "1.23" with no trailing zeros, for LEF and scripts

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  Rect moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
  Rect bloated(Coord dx, Coord dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
  bool operator<(const Rect& o) const {
    return std::tie(x0, y0, x1, y1) < std::tie(o.x0, o.y0, o.x1, o.y1);
  }
  bool operator==(const Rect& o) const {
    return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
  }
};

inline Rect span_rect(Coord xa, Coord ya, Coord xb, Coord yb) {
  return {std::min(xa, xb), std::min(ya, yb), std::max(xa, xb), std::max(ya, yb)};
}

// One drawn shape: a rectangle on a named kit layer, carrying its net.
struct Shape {
  std::string layer;  // kit layer name: Metal1, Via1, Metal2
  std::string purpose = "drawing";  // drawing | pin
  Rect r;
  std::string net;
};

struct Label {
  std::string layer;  // Metal1 or Metal2 (text purpose)
  Coord x = 0, y = 0;
  std::string text;
};

}  // namespace urchin
