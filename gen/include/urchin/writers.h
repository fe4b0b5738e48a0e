// Cell views: GDS of the generator's own shapes, the KLayout script that places the kit
// PCells and writes the final GDS, and the LEF macro. Same input, same bytes.
#pragma once
#include <string>
#include <vector>

#include "urchin/check.h"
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

// The site every slice and composed cell stands on (its LEF's SITE).
inline constexpr const char* kSliceSite = "urchin_slice";

// What check_and_write found: no violation, and the files are written; else the
// violations, and nothing is written.
struct CheckedWrite {
  std::vector<Violation> violations;
  bool written() const { return violations.empty(); }
};

// The geometry check, then the cell's files: <cell>.own.gds and <cell>.place.py from `own`,
// <cell>.lef from `view` (a slice's own drawing, a composed cell's abstract). `own`'s shapes
// are checked against `neighbours` (kit PCell metal; a composed cell's slices' Metal2 and
// rails). On a violation dir is not even created.
CheckedWrite check_and_write(const std::string& cell, const Drawing& own, const Drawing& view,
                             const std::vector<Shape>& neighbours, const SliceTemplate& t, const SliceRules& r,
                             const std::string& dir);
// The one line a refusal prints: "<cell>: geometry check failed, N violation(s); first: ...".
std::string refusal_line(const std::string& cell, const std::vector<Violation>& v);

// Layer numbers of the kit (layer, datatype) by name and purpose.
std::pair<int, int> kit_layer(const std::string& name, const std::string& purpose);

}  // namespace urchin
