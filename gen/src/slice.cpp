// Sorting a cell's devices into the template's rows and listing the stubs to route.
#include <algorithm>
#include <set>

#include "urchin/error.h"
#include "urchin/slice.h"

namespace urchin {
namespace {

const char* kGnd = "GND";
const char* kVee = "VEE";

bool is_rail(const std::string& n) { return n == kGnd || n == kVee; }

void add_npn(Slice& s, int idx, const SliceTemplate& t) {
  PlacedDevice& p = s.devices[idx];
  const Device& d = *p.dev;
  for (const char* term : {"C", "B", "E"})
    if (d.net(term) == kVee) throw Error(s.name + ": " + d.name + "." + term + " on VEE is not supported by the slice template");
  // The device's column runs through the middle of its emitter strip (Nx > 1 grows right).
  const Rect e2 = p.fp->terminal("E", "Metal2").second;
  p.column_anchor_x = (e2.x0 + e2.x1) / 2;
  // Collector via right of centre going up, base via left of centre going down, emitter
  // on the side the other does not use: the three stubs never share a Metal2 column.
  StubSpec c{idx, "C", d.net("C"), Side::Up, +1, +1, StubSpec::End::Track, true};
  if (c.net == kGnd) c.end = StubSpec::End::GndRail;
  StubSpec b{idx, "B", d.net("B"), Side::Down, -1, -1, StubSpec::End::Track, true};
  if (b.net == t.bias_net) b.end = StubSpec::End::BiasLine;
  StubSpec e{idx, "E", d.net("E"), Side::Either, -1, +1, StubSpec::End::Track, false};
  s.stubs.push_back(c);
  s.stubs.push_back(b);
  s.stubs.push_back(e);
}

// A resistor hangs from GND (upper row), stands on VEE (lower row), or, joining two other
// nets, floats in the lower row one M1.b above the rail with a stub from each head.
void add_resistor(Slice& s, int idx, const SliceTemplate& t, const SliceRules& r) {
  PlacedDevice& p = s.devices[idx];
  const Device& d = *p.dev;
  std::string a = d.net("P"), b = d.net("M");
  if (is_rail(a) && is_rail(b)) throw Error(s.name + ": " + d.name + " joins two rails: not a slice resistor");
  const Rect lo = p.fp->terminal("lo", "Metal1").second;
  const Rect hi = p.fp->terminal("hi", "Metal1").second;
  p.column_anchor_x = (lo.x0 + lo.x1) / 2;
  if (!is_rail(a) && !is_rail(b)) {
    p.row = Row::Lower;
    p.origin_y = t.rail_half() + r.m1_wide_space - lo.y0;  // M1.e: the rail is wide
    // Both stubs rise over the body, one column either side of its centre line.
    Coord reach = t.site_width + r.via1_size / 2 + r.via1_endcap;
    if (lo.x1 - p.column_anchor_x < reach || p.column_anchor_x - lo.x0 < reach)
      throw Error(s.name + ": " + d.name + " joins two signal nets but its heads are too narrow for two stubs (V1.c1)");
    s.stubs.push_back({idx, "hi", b, Side::Down, -1, -1, StubSpec::End::Track, true});
    s.stubs.push_back({idx, "lo", a, Side::Down, +1, +1, StubSpec::End::Track, true});
    return;
  }
  std::string rail = is_rail(a) ? a : b, other = is_rail(a) ? b : a;
  if (rail == kGnd) {  // hangs from the GND rail: top head on the rail, stub from the bottom head
    p.row = Row::Upper;
    p.origin_y = t.height() - p.fp->bbox.y1;
    s.stubs.push_back({idx, "lo", other, Side::Up, 0, 0, StubSpec::End::Track, true});
    if (hi.moved(0, p.origin_y).y1 < t.height() - t.rail_half()) throw Error(s.name + ": " + d.name + " head misses the GND rail");
  } else {
    p.row = Row::Lower;
    p.origin_y = -p.fp->bbox.y0;
    s.stubs.push_back({idx, "hi", other, Side::Down, 0, 0, StubSpec::End::Track, true});
    if (lo.moved(0, p.origin_y).y0 > t.rail_half()) throw Error(s.name + ": " + d.name + " head misses the VEE rail");
  }
}

void add_tap(Slice& s, int idx, const SliceTemplate& t, const SliceRules& r) {
  PlacedDevice& p = s.devices[idx];
  if (p.dev->net("P") != kVee) throw Error(s.name + ": " + p.dev->name + " (ptap1) must tie the substrate to VEE");
  p.row = Row::Lower;
  // Act.b across the abutment: the tap's Activ keeps half the spacing from the cell edge.
  p.origin_y = r.on_grid(r.act_space / 2) - p.fp->layer_bbox("Activ").y0;
  const Rect m1 = p.fp->terminal("P", "Metal1").second;
  p.column_anchor_x = (m1.x0 + m1.x1) / 2;
  if (m1.y0 + p.origin_y > t.rail_half()) throw Error(s.name + ": " + p.dev->name + " misses the VEE rail");
}

// An emitter follows the rest of its net: both channels only when the net needs both.
void resolve_emitter_sides(Slice& s) {
  for (StubSpec& e : s.stubs) {
    if (e.side != Side::Either) continue;
    std::set<Side> others;
    for (const StubSpec& o : s.stubs)
      if (&o != &e && o.net == e.net && o.side != Side::Either) others.insert(o.side);
    if (others.size() == 1) e.side = *others.begin();
  }
}

}  // namespace

Slice Slice::classify(const Subckt& sc, const FootprintLib& lib, const SliceTemplate& t, const SliceRules& r) {
  Slice s;
  s.name = sc.name;
  s.netlist = &sc;
  for (const char* rail : {kGnd, kVee})
    if (!sc.has_port(rail)) throw Error(sc.name + ": the cell has no " + std::string(rail) + " pin");
  for (const Device& d : sc.devices) s.devices.push_back({&d, &lib.get(d.footprint_spec()), Row::Npn, 0, 0});
  for (int i = 0; i < static_cast<int>(s.devices.size()); ++i) {
    const std::string& m = s.devices[i].dev->model;
    if (m == "npn13G2")
      add_npn(s, i, t);
    else if (m == "rppd" || m == "rsil")
      add_resistor(s, i, t, r);
    else if (m == "ptap1")
      add_tap(s, i, t, r);
    else
      throw Error(sc.name + ": " + s.devices[i].dev->name + " (" + m + ") has no place in the slice template yet");
  }
  resolve_emitter_sides(s);
  std::map<std::string, int> uses;
  for (const StubSpec& st : s.stubs)
    if (st.end == StubSpec::End::Track) uses[st.net]++;
  for (const auto& [net, n] : uses) {
    bool line = is_rail(net) || net == t.bias_net;  // rails and the bias line are reached by a drop
    if (n < 2 && !line && !sc.has_port(net)) throw Error(sc.name + ": net " + net + " reaches one terminal only");
    s.nets.push_back(net);
  }
  return s;
}

}  // namespace urchin
