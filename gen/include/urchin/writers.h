// Cell views: GDS of the generator's own shapes, the KLayout script that places the kit
// PCells and writes the final GDS, and the LEF macro. Same input, same bytes.
#pragma once
#include <string>

#include "urchin/slice.h"

namespace urchin {

std::string gds_bytes(const std::string& cell, const Drawing& d);
std::string klayout_script(const std::string& cell, const Drawing& d, const std::string& own_gds,
                           const std::string& final_gds);
// A wide obstruction on Metal3..Metal5 (a composed cell's power stacks, a decap's plate) is
// written larger by what its wide-metal spacing (Mn.e, Mn.f) adds to Mn.b: a router keeps only
// the minimum spacing from an obstruction (LEF USEMINSPACING OBS).
std::string lef_text(const std::string& cell, const Drawing& d, const SliceTemplate& t, const std::string& site,
                     const SliceRules& r);

// Layer numbers of the kit (layer, datatype) by name and purpose.
std::pair<int, int> kit_layer(const std::string& name, const std::string& purpose);

}  // namespace urchin
