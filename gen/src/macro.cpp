#include "urchin/macro.h"

#include <fstream>
#include <sstream>

#include "urchin/error.h"

namespace urchin {
namespace {

double number(const std::string& s, const std::string& where) {
  try {
    std::size_t used = 0;
    double v = std::stod(s, &used);
    if (used == s.size()) return v;
  } catch (const std::exception&) {
  }
  throw Error(where + ": '" + s + "' is not a number");
}

}  // namespace

std::vector<Rect> Macro::stubs(const std::string& pin, Coord m2_wire) const {
  std::vector<Rect> out;
  auto it = pins.find(pin);
  if (it == pins.end()) return out;
  for (const Shape& s : it->second)
    if (s.layer == "Metal2" && s.r.width() >= m2_wire && s.r.height() > s.r.width()) out.push_back(s.r);
  return out;
}

Macro read_macro(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read LEF " + path + " (build " + cell + " first)");
  return parse_macro(in, path, cell);
}

Macro parse_macro(std::istream& in, const std::string& path, const std::string& cell) {
  Macro m;
  bool inside = false, in_obs = false;
  std::string pin, layer, line;
  for (int no = 1; std::getline(in, line); ++no) {
    std::istringstream ss(line);
    std::vector<std::string> t;
    for (std::string w; ss >> w;) t.push_back(w);
    if (t.empty()) continue;
    auto where = [&] { return path + ":" + std::to_string(no); };
    if (t[0] == "MACRO") { inside = t.size() > 1 && t[1] == cell; m.name = inside ? cell : m.name; continue; }
    if (!inside) continue;
    if (t[0] == "END" && t.size() > 1 && t[1] == cell) { inside = false; continue; }
    if (t[0] == "SIZE") {
      if (t.size() < 4) throw Error(where() + ": malformed SIZE");
      m.width = um_to_nm(number(t[1], where()));
      m.height = um_to_nm(number(t[3], where()));
    } else if (t[0] == "PIN" && t.size() > 1) {
      pin = t[1];
      in_obs = false;
    } else if (t[0] == "OBS") {
      in_obs = true;
    } else if (t[0] == "DIRECTION" && t.size() > 1 && t[1] == "OUTPUT") {
      m.outputs.insert(pin);
    } else if (t[0] == "LAYER" && t.size() > 1) {
      layer = t[1];
    } else if (t[0] == "RECT") {
      if (t.size() < 5) throw Error(where() + ": malformed RECT");
      Rect r{um_to_nm(number(t[1], where())), um_to_nm(number(t[2], where())), um_to_nm(number(t[3], where())),
             um_to_nm(number(t[4], where()))};
      if (in_obs)
        m.obs.push_back({layer, "drawing", r, ""});
      else if (!pin.empty())
        m.pins[pin].push_back({layer, "pin", r, pin});
      else
        throw Error(where() + ": RECT outside a PIN or OBS");
    }
  }
  if (m.name != cell) throw Error("LEF " + path + " has no MACRO " + cell);
  if (m.width <= 0 || m.height <= 0) throw Error("LEF " + path + ": MACRO " + cell + " has no SIZE");
  return m;
}

}  // namespace urchin
