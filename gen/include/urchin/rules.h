// Kit design rules, read by rule name from build/rules.json (made by flow/rules.py from
// the kit's DRC deck). A generator constant is bound here once to a readable name.
#pragma once
#include <map>
#include <string>

#include "urchin/geom.h"

namespace urchin {

class Rules {
 public:
  static Rules load(const std::string& path);
  // Value of a rule, in nm; rule names as in the deck's JSON ("M1_b", "npnG2_d1").
  Coord nm(const std::string& rule) const;

 private:
  std::map<std::string, double> um_;
};

// The rules the slice model encodes, each bound to its deck name.
struct SliceRules {
  Coord grid;                      // the manufacturing grid ("grid" in the deck's JSON)
  Coord on_grid(Coord v) const { return (v + grid - 1) / grid * grid; }  // rounded up
  Coord m1_width, m1_space;        // M1.a, M1.b
  double m1_area_nm2;              // M1.d, in nm^2
  Coord m1_wide_space, m1_wide_width, m1_wide_run;  // M1.e: space where a wire wider than M1_e_w runs beside another longer than M1_e_cr
  Coord m2_wide_space, m2_wide_width, m2_wide_run;  // Mn.e (Metal2)
  Coord m2_width, m2_space;        // Mn.a, Mn.b (Metal2)
  double m2_area_nm2;              // M2.d, in nm^2
  Coord via1_size, via1_space;     // V1.a, V1.b
  Coord via1_encl, via1_endcap;    // V1.c (M1 enclosure), V1.c1 (M1 endcap)
  Coord m2_via_encl, m2_via_endcap;// Mn.c, Mn.c1 (Metal2 over Via1)
  Coord act_space;                 // Act.b
  Coord psd_space;                 // pSD.b
  Coord salblock_space;            // Sal.b
  Coord trans_poly, trans_sal, trans_cont;  // npnG2.d1, npnG2.d2, npnG2.e
  static SliceRules from(const Rules& r);
};

}  // namespace urchin
