// Kit PCell footprints as measured by flow/klayout/footprints.py: never typed in.
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "urchin/geom.h"

namespace urchin {

struct Footprint {
  std::string device;                                  // npn13G2, rppd, ptap1 ...
  std::map<std::string, std::string> params;           // PCell parameters as the kit wants them
  Rect bbox;
  std::map<std::string, std::vector<Rect>> layers;     // merged boxes per kit layer
  std::map<std::string, std::vector<std::pair<std::string, Rect>>> terminals;

  Rect layer_bbox(const std::string& layer) const;     // empty Rect if absent
  bool has_layer(const std::string& layer) const { return layers.count(layer) > 0; }
  const std::pair<std::string, Rect>& terminal(const std::string& name,
                                               const std::string& layer) const;
};

class FootprintLib {
 public:
  static FootprintLib load(const std::string& path);
  const Footprint& get(const std::string& spec) const;

 private:
  std::map<std::string, Footprint> by_spec_;
};

}  // namespace urchin
