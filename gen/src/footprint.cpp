#include "urchin/footprint.h"

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>

#include "urchin/error.h"

namespace urchin {
namespace pt = boost::property_tree;

static Rect read_box(const pt::ptree& node) {
  std::vector<Coord> v;
  for (const auto& kv : node) v.push_back(kv.second.get_value<Coord>());
  if (v.size() != 4) throw Error("footprint file: a box needs four numbers");
  return {v[0], v[1], v[2], v[3]};
}

Rect Footprint::layer_bbox(const std::string& layer) const {
  auto it = layers.find(layer);
  if (it == layers.end() || it->second.empty()) return {};
  Rect b = it->second.front();
  for (const Rect& r : it->second)
    b = {std::min(b.x0, r.x0), std::min(b.y0, r.y0), std::max(b.x1, r.x1), std::max(b.y1, r.y1)};
  return b;
}

const std::pair<std::string, Rect>& Footprint::terminal(const std::string& name,
                                                        const std::string& layer) const {
  auto it = terminals.find(name);
  if (it != terminals.end())
    for (const auto& lr : it->second)
      if (lr.first == layer) return lr;
  throw Error("the kit's " + device + " has no terminal " + name + " on " + layer);
}

FootprintLib FootprintLib::load(const std::string& path) {
  pt::ptree tree;
  try {
    pt::read_json(path, tree);
  } catch (const std::exception&) {
    throw Error("cannot read the footprint file " + path + " (made by flow/klayout/footprints.py)");
  }
  FootprintLib lib;
  for (const auto& entry : tree) {
    Footprint f;
    const pt::ptree& n = entry.second;
    f.device = n.get<std::string>("device");
    for (const auto& kv : n.get_child("params")) f.params[kv.first] = kv.second.data();
    f.bbox = read_box(n.get_child("bbox"));
    for (const auto& layer : n.get_child("layers"))
      for (const auto& b : layer.second) f.layers[layer.first].push_back(read_box(b.second));
    for (const auto& term : n.get_child("terminals"))
      for (const auto& lb : term.second) {
        std::vector<const pt::ptree*> parts;
        for (const auto& p : lb.second) parts.push_back(&p.second);
        if (parts.size() != 2) throw Error("footprint file: bad terminal entry");
        f.terminals[term.first].emplace_back(parts[0]->data(), read_box(*parts[1]));
      }
    lib.by_spec_[entry.first] = f;
  }
  return lib;
}

const Footprint& FootprintLib::get(const std::string& spec) const {
  auto it = by_spec_.find(spec);
  if (it == by_spec_.end())
    throw Error("no footprint for " + spec + " (footprints are measured from the kit by `make`)");
  return it->second;
}

}  // namespace urchin
