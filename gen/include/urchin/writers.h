// Cell views: GDS of the generator's own shapes, the KLayout script that places the kit
// PCells and writes the final GDS, and the LEF macro. Same input, same bytes.
#pragma once
#include <string>

#include "urchin/slice.h"

namespace urchin {

std::string gds_bytes(const std::string& cell, const Drawing& d);
std::string klayout_script(const std::string& cell, const Drawing& d, const std::string& own_gds,
                           const std::string& final_gds);
std::string lef_text(const std::string& cell, const Drawing& d, const SliceTemplate& t, const std::string& site);

// Layer numbers of the kit (layer, datatype) by name and purpose.
std::pair<int, int> kit_layer(const std::string& name, const std::string& purpose);

}  // namespace urchin
