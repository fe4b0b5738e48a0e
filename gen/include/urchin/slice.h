// A slice: the cell's devices sorted into the template's rows, solved by the SMT model
// (slice_model.cpp) and drawn (slice_layout.cpp).
#pragma once
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "urchin/footprint.h"
#include "urchin/geom.h"
#include "urchin/netlist.h"
#include "urchin/rules.h"
#include "urchin/slice_template.h"

namespace urchin {

// Two npn rows: Top (its collectors towards GND) and Bottom (the series-gating lower level,
// the tails and the pull-downs, next to the bias line); Upper: the GND band (resistors hanging
// from the GND rail); Lower: the VEE band (resistors standing on the VEE rail, taps, antenna
// diodes); Over: above the routing (Metal5 and up, the decap's cap_cmim), spanning the slice's
// height, its own via stacks down to the rails.
enum class Row { Top, Bottom, Upper, Lower, Over };
inline bool is_npn_row(Row r) { return r == Row::Top || r == Row::Bottom; }
// A stub goes to the upper or the lower of its device's two routing channels (an npn's) or to
// its band's one channel (a resistor's: Up in the GND band, Down in the VEE band).
enum class Side { Up, Down, Either };
// The routing channels, top to bottom: U between the top row and the GND band, M between the
// two npn rows, L between the bottom row and the VEE rail (the bias line runs through it).
enum Channel { kU = 0, kM = 1, kL = 2, kChannels = 3 };
const char* channel_name(int c);

// One Metal2 stub: a vertical wire from a device terminal to its net's track (or a rail).
struct StubSpec {
  int device;             // index into Slice::devices
  std::string terminal;
  std::string net;
  Side side;
  int column_offset_up, column_offset_down;  // from the device's column, per side
  enum class End { Track, GndRail, BiasLine } end = End::Track;
  bool via_at_device;     // false where the terminal is already on Metal2 (npn emitter)
  // A connection sized by its current (size_connections in slice.cpp): `width` Metal2
  // columns from the column offset rightwards, one Via1 per column at each end; `with` the
  // stub whose columns it shares (an emitter straight onto its degeneration resistor),
  // `pin` its net's port is this stub alone (a termination: the line lands on its resistor).
  int width = 1;
  int with = -1;
  bool pin = false;
  // A multi-emitter npn's (Nx > 1) bars and strip run the device's width: its stub may leave
  // them up to this many columns right of its offset (the solver chooses where).
  int slide = 0;
};

struct PlacedDevice {
  const Device* dev;
  const Footprint* fp;
  Row row;
  Coord origin_y;         // fixed for band devices; 0 for npns (their row's y is solved)
  Coord column_anchor_x;  // footprint x that sits on the device's Metal2 column
  std::vector<std::pair<std::string, Rect>> own_m1;  // Metal1 the generator adds to a terminal's (footprint coordinates)
};

struct Slice {
  std::string name;
  const Subckt* netlist;
  std::vector<PlacedDevice> devices;
  std::vector<StubSpec> stubs;
  std::vector<std::string> nets;  // routed signal nets (not rails), sorted
  int min_sites = 1;              // a filler states its width in its name (ecl_fill4: 4 sites)
  // An n-well diode and the ntap1 that ties its well (device indices: tap, diode): one
  // column, the diode's well abutting the tap's (the well is their net, no metal joins them).
  std::vector<std::pair<int, int>> wells;
  // The channel a stub uses when it goes up (true) or down (false).
  int channel(const StubSpec& st, bool up) const;
  static Slice classify(const Subckt& sc, const FootprintLib& lib, const SliceTemplate& t, const SliceRules& r);
};

// The solved values, everything else follows from them.
struct Solution {
  int sites = 0;
  Coord row_y[2] = {0, 0};                 // origin y of the top [0] and bottom [1] npn rows
  std::vector<int> column;                 // per device
  std::vector<bool> stub_up;               // per stub
  std::vector<int> stub_col;               // per stub: its first (leftmost) column
  std::map<std::string, int> track[kChannels];                       // per channel: the net's track
  std::map<std::string, std::pair<int, int>> span[kChannels];        // columns lo, hi
  std::map<std::string, bool> seg[kChannels];                        // a Metal1 segment is drawn
  std::map<std::string, int> feed[2];      // feedthrough column across the top row (U-M) [0], the bottom row (M-L) [1]
  std::map<std::string, int> drop;         // column where a rail or bias net leaves its track for its line
  Coord row_y_of(Row r) const { return r == Row::Top ? row_y[0] : row_y[1]; }
};

// A width asked for (--sites): the width probes decide every library width within their
// budget (slice_model.cpp kProbeRlimit); a tracked solve (it names the UNSAT core) gets four
// times that in z3 resource units before it is an error.
constexpr unsigned kFixedRlimit = 240000000;

struct SolveOptions {
  std::optional<int> sites;  // fix the width instead of minimising it
  unsigned seed = 0;
  unsigned fixed_rlimit = kFixedRlimit;  // z3 units for a fixed width's solve (a test gives fewer)
};

struct SolveResult {
  bool sat = false;
  Solution sol;
  std::vector<std::string> core;  // names of the constraints in the unsat core
  bool proven_minimal = true;      // every narrower width was refuted, not just given up on
  double seconds = 0;              // CPU seconds of the solve (std::clock: this process, not the wall)
};

// The via stacks of a cap_cmim (Row::Over) in slice coordinates (y only; x follows the
// device): Metal2..Metal4 pads with Via1..Via4 on each rail, the GND side's TopVia1 row on
// a Metal5 island under the TopMetal1 strap from the cap's top plate. Every value follows
// from named rules: half the wide-metal and TopMetal1 spacing from the cell's edges, so
// that any two cells abut in any orientation.
struct CapStack {
  Coord edge;                 // upper metals keep this from the cell's top and bottom (Mn.e / 2)
  Coord pad_h;                // Metal2..Metal5 pad height over a via row (V1.c1 / Vn.c1 endcaps)
  Coord vee_pad_y0, gnd_pad_y0;
  Coord tm1_top;              // top of the TopMetal1 strap (TM1.b / 2 below the cell's top)
  Coord tv1_y0;               // TopVia1 row bottom (TV1.d below the strap's top)
  Coord island_y0;            // GND Metal5 island bottom (TV1.c under the TopVia1 row)
};
CapStack cap_stack(const SliceTemplate& t, const SliceRules& r);
// How far a Metal(n) shape keeps from the cell's edges: half Mn.e for any shape, so that
// two such face each other at Mn.e; Mn.f less that half for a shape wider than Mn_f_w and
// longer than Mn_f_cr, so that a neighbour's shape at half Mn.e is still Mn.f away.
Coord metal_edge_clearance(const Rect& shape, const SliceRules& r);
Coord metal_space_beside(const Rect& shape, const SliceRules& r);  // Mn.f or Mn.e

SolveResult solve_slice(const Slice& s, const SliceTemplate& t, const SliceRules& r,
                        const SolveOptions& opt);

struct Drawing {
  std::vector<Shape> shapes;   // the generator's own shapes
  std::vector<Label> labels;
  struct Instance { std::string device; std::map<std::string, std::string> params; Coord x, y; std::string name; };
  std::vector<Instance> instances;  // kit PCells, placed by the KLayout script
  std::vector<Shape> device_metal;  // PCell Metal1/Metal2 with their nets (for checks, OBS)
  Coord width = 0, height = 0;
  std::vector<std::string> pins;    // signal pins (Metal2)
  std::vector<std::string> outputs; // signal pins driven by the cell (on an npn collector or emitter)
  std::set<std::string> pins_at_bar; // pins that are their termination's bar alone (the net's other Metal2 is OBS)
  std::vector<Shape> straps;         // power straps above the rails (composed cells): GND/VEE pins on their metal
  struct Child { std::string cell, gds; Coord x; };
  std::vector<Child> children;      // laid-out cells placed whole (composition), gds relative to the script
  // > 0: the LEF is an abstract, as a macro's: Metal1 obstructed over the whole cell, Metal2
  // too but for a window this far around each pin (a composed cell's hundreds of Metal1 and
  // Metal2 shapes as separate obstructions slowed OpenROAD's routing sevenfold)
  Coord abstract_keep = 0;
};

Drawing draw_slice(const Slice& s, const Solution& sol, const SliceTemplate& t, const SliceRules& r);

}  // namespace urchin
