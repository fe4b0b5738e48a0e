// The SMT model of a slice: device columns, emitter stub sides, channel tracks, spans,
// feedthroughs and drops to the rails, one function per rule family. Every constraint
// carries a name, so that an infeasible width reports the rules that forbid it.
#include <z3++.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <algorithm>
#include <tuple>
#include <set>

#include "urchin/error.h"
#include "urchin/slice.h"

namespace urchin {
namespace {

constexpr int kWireSteps = 40;              // wire-length descent steps after the width is found
constexpr int kMaxExtraSites = 200;         // widths tried above the slot chain's bound
constexpr unsigned kStepRlimit = 20000000;  // z3 resource units per descent step (work, not time)
constexpr unsigned kProbeRlimit = 60000000; // z3 resource units per width probe
constexpr double kDescentRlimit = 200e6;    // z3 resource units for the whole descent
constexpr int kRefusedSteps = 16;            // descent steps that may fail (proven or out of budget) before it stops
// A loaded net (a collector with its load resistor to GND) charges through the load, an
// emitter node through 1/gm: its wire counts this many times in the descent.
constexpr int kLoadedWeight = 3;

bool verbose() { return std::getenv("URCHIN_VERBOSE") != nullptr; }
double elapsed(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}
Coord ceil_div(Coord a, Coord b) { return a >= 0 ? (a + b - 1) / b : -((-a) / b); }

// Which line a rail-like net drops to, and from which channel.
enum class Line { None, GndRail, VeeRail, Bias };

class Model {
 public:
  Model(const Slice& s, const SliceTemplate& t, const SliceRules& r)
      : s_(s), t_(t), r_(r), W_(ctx_.int_const("sites")), kn_(ctx_.int_const("npn_row")) {
    for (std::size_t i = 0; i < s_.devices.size(); ++i)
      if (s_.devices[i].row == Row::Npn) npns_.push_back(static_cast<int>(i));
    make_variables();
    placement_rules();
    npn_slot_rules();
    lower_bound_ = std::max(lower_bound_, s_.min_sites);
    npn_row_rules();
    channel_rules();
    stub_rules();
    zone_column_rules();
    track_spacing_rules();
    coupling_rules();
  }

  SolveResult solve(const SolveOptions& opt);

 private:
  struct NetVars {
    z3::expr t_up, t_dn, lo_up, hi_up, lo_dn, hi_dn, feed, drop, in_up, in_dn, both, seg_up, seg_dn;
    Line line;
  };

  void add(const std::string& name, const z3::expr& e) { cons_.emplace_back(name, e); }
  z3::expr num(Coord v) { return ctx_.int_val(static_cast<int64_t>(v)); }
  z3::expr col_x(const z3::expr& c) { return num(t_.site_width) * c + num(t_.site_width / 2); }
  z3::expr track_y(const z3::expr& k) { return num(t_.track_pitch) * k + num(t_.track_pitch / 2); }
  z3::expr npn_y() { return num(t_.track_pitch / 2) * kn_; }
  std::string dname(int i) const { return s_.devices[i].dev->name; }
  std::string sname(const StubSpec& st) const { return dname(st.device) + "." + st.terminal; }
  Rect rel(int i, const std::string& layer) const {  // a device layer's box, x relative to its column
    const PlacedDevice& d = s_.devices[i];
    return d.fp->layer_bbox(layer).moved(-d.column_anchor_x, 0);
  }
  z3::expr stub_col(std::size_t k) {  // a stub's first (leftmost) column
    const StubSpec& st = s_.stubs[k];
    return z3::ite(up_[k], col_[st.device] + st.column_offset_up, col_[st.device] + st.column_offset_down);
  }
  z3::expr stub_last(std::size_t k) {  // its last column (the same expression for a one-column stub)
    return s_.stubs[k].width == 1 ? stub_col(k) : stub_col(k) + (s_.stubs[k].width - 1);
  }
  Line line_of(const std::string& net) const {
    if (net == "GND") return Line::GndRail;
    if (net == "VEE") return Line::VeeRail;
    if (net == t_.bias_net) return Line::Bias;
    return Line::None;
  }
  z3::expr terminal_y(std::size_t k, bool up);
  Coord min_stub_length(const std::string& net) const;

  void make_variables();
  void placement_rules();
  void npn_slot_rules();
  void npn_row_rules();
  void channel_rules();
  void stub_rules();
  void zone_column_rules();
  void track_spacing_rules();
  void coupling_rules();
  Solution read(const z3::model& m);

  const Slice& s_;
  const SliceTemplate& t_;
  const SliceRules& r_;
  z3::context ctx_;
  z3::expr W_, kn_;
  std::vector<int> npns_;
  std::vector<z3::expr> col_, up_;
  std::map<std::string, NetVars> nv_;
  std::vector<std::pair<std::string, z3::expr>> cons_;
  Coord upper_m1_bottom_ = 0;  // lowest Metal1 of the GND-side row
  Coord lower_m1_top_ = 0;     // highest Metal1 of the VEE-side row
  int lower_bound_ = 1;        // width bound of the npn slot chain alone
  std::pair<int, int> bias_adjacent_{0, 0};  // the tracks either side of the bias line
  std::set<std::string> loaded_;              // nets with a load resistor to GND: the slow, resistive nodes
};

void Model::make_variables() {
  for (std::size_t i = 0; i < s_.devices.size(); ++i) col_.push_back(ctx_.int_const(("col_" + dname(i)).c_str()));
  for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
    const StubSpec& st = s_.stubs[k];
    if (st.side == Side::Either)
      up_.push_back(ctx_.bool_const(("up_" + sname(st)).c_str()));
    else
      up_.push_back(ctx_.bool_val(st.side == Side::Up));
  }
  for (const std::string& n : s_.nets) {
    auto v = [&](const char* what) { return ctx_.int_const((what + std::string("_") + n).c_str()); };
    Line line = line_of(n);
    // A rail's drop lives in the channel next to its line: GND above, VEE and bias below.
    z3::expr in_up = ctx_.bool_val(line == Line::GndRail), in_dn = ctx_.bool_val(line == Line::VeeRail || line == Line::Bias);
    z3::expr cnt_up = ctx_.int_val(line == Line::GndRail ? 1 : 0);
    z3::expr cnt_dn = ctx_.int_val(line == Line::VeeRail || line == Line::Bias ? 1 : 0);
    for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
      if (s_.stubs[k].net != n || s_.stubs[k].end != StubSpec::End::Track) continue;
      in_up = in_up || up_[k];
      in_dn = in_dn || !up_[k];
      cnt_up = cnt_up + z3::ite(up_[k], ctx_.int_val(1), ctx_.int_val(0));
      cnt_dn = cnt_dn + z3::ite(up_[k], ctx_.int_val(0), ctx_.int_val(1));
    }
    z3::expr both = in_up && in_dn;
    z3::expr one = z3::ite(both, ctx_.int_val(1), ctx_.int_val(0));
    nv_.emplace(n, NetVars{v("track_up"), v("track_dn"), v("lo_up"), v("hi_up"), v("lo_dn"), v("hi_dn"), v("feed"),
                           v("drop"), in_up, in_dn, both, cnt_up + one >= 2, cnt_dn + one >= 2, line});
  }
  // Row extents that the channels must clear.
  upper_m1_bottom_ = t_.height() - t_.rail_half();
  lower_m1_top_ = t_.rail_half();
  for (const auto& d : s_.devices) {
    if (d.row == Row::Npn || !d.fp->has_layer("Metal1")) continue;
    Rect m1 = d.fp->layer_bbox("Metal1");
    for (const auto& own : d.own_m1)
      m1 = {std::min(m1.x0, own.second.x0), std::min(m1.y0, own.second.y0), std::max(m1.x1, own.second.x1), std::max(m1.y1, own.second.y1)};
    m1 = m1.moved(0, d.origin_y);
    if (d.row == Row::Upper) upper_m1_bottom_ = std::min(upper_m1_bottom_, m1.y0);
    if (d.row == Row::Lower) lower_m1_top_ = std::max(lower_m1_top_, m1.y1);
  }
}

// Row devices inside the cell and Sal.b apart (SalBlock is the widest layer of rppd).
void Model::placement_rules() {
  add("cell.width>0", W_ > 0);
  if (s_.min_sites > 1) add("cell.width>=" + std::to_string(s_.min_sites) + "(filler)", W_ >= s_.min_sites);
  const Coord sw = t_.site_width;
  for (std::size_t i = 0; i < s_.devices.size(); ++i) {
    const PlacedDevice& d = s_.devices[i];
    if (d.row == Row::Npn) continue;  // the npn slots carry their own bounds
    Coord left = d.fp->bbox.x0 - d.column_anchor_x, right = d.fp->bbox.x1 - d.column_anchor_x;
    add("cell.left[" + dname(i) + "]", col_x(col_[i]) + num(left) >= 0);
    add("cell.right[" + dname(i) + "]", col_x(col_[i]) + num(right) <= num(sw) * W_);
    // Across the abutment: Activ and pSD keep half their spacing from each side edge.
    for (auto [layer, space, rule] : {std::tuple<const char*, Coord, const char*>{"Activ", r_.act_space, "Act.b"},
                                      {"pSD", r_.psd_space, "pSD.b"},
                                      {"TopMetal1", r_.tm1_space, "TM1.b"},
                                      {"MIM", r_.mim_space, "Mim.b"}}) {
      if (!d.fp->has_layer(layer)) continue;
      Rect b = d.fp->layer_bbox(layer).moved(-d.column_anchor_x, 0);
      Coord half = (space + 1) / 2;
      add(std::string("abut.left(") + rule + ")[" + dname(i) + "]", col_x(col_[i]) + num(b.x0) >= num(half));
      add(std::string("abut.right(") + rule + ")[" + dname(i) + "]", col_x(col_[i]) + num(b.x1) <= num(sw) * W_ - num(half));
    }
    // Metal5 (a cap's plate): half Mn.e from the side edges, more for a plate under Mn.f.
    if (d.fp->has_layer("Metal5")) {
      Rect b = d.fp->layer_bbox("Metal5").moved(-d.column_anchor_x, 0);
      Coord clear = metal_edge_clearance(b, r_);
      add("abut.left(Mn.e/Mn.f)[" + dname(i) + "]", col_x(col_[i]) + num(b.x0) >= num(clear));
      add("abut.right(Mn.e/Mn.f)[" + dname(i) + "]", col_x(col_[i]) + num(b.x1) <= num(sw) * W_ - num(clear));
    }
  }
  for (std::size_t i = 0; i < s_.devices.size(); ++i)
    for (std::size_t j = i + 1; j < s_.devices.size(); ++j) {
      const PlacedDevice &a = s_.devices[i], &b = s_.devices[j];
      if (a.row != b.row || a.row == Row::Npn) continue;
      auto gap_cols = [&](const PlacedDevice& l, const PlacedDevice& rr) {
        Coord need = (l.fp->bbox.x1 - l.column_anchor_x) - (rr.fp->bbox.x0 - rr.column_anchor_x) + r_.salblock_space;
        return static_cast<int>(ceil_div(need, sw));
      };
      add("row.space(Sal.b)[" + dname(i) + "," + dname(j) + "]",
          col_[j] - col_[i] >= gap_cols(a, b) || col_[i] - col_[j] >= gap_cols(b, a));
    }
  // Tap pitch: a slice with its own ptap1 keeps every npn13G2 within the template's reach
  // of one (a slice without taps relies on tap cells beside it).
  std::vector<int> taps;
  for (std::size_t j = 0; j < s_.devices.size(); ++j)
    if (s_.devices[j].dev->model == "ptap1") taps.push_back(static_cast<int>(j));
  if (!taps.empty())
    for (int i : npns_) {
      z3::expr near = ctx_.bool_val(false);
      for (int j : taps) near = near || (col_[i] - col_[j] <= t_.tap_pitch_sites && col_[j] - col_[i] <= t_.tap_pitch_sites);
      add("tap.pitch[" + dname(i) + "]", near);
    }
}

// The npn row as ordered slots, each npn in one slot. Neighbouring substrate rings may
// merge, but each ring stays Act.b clear of the neighbour's TRANS. The slot chain alone
// bounds the width, so an infeasible width is refuted without trying permutations.
void Model::npn_slot_rules() {
  if (npns_.empty()) return;
  const Coord sw = t_.site_width;
  const std::size_t n = npns_.size();
  std::vector<z3::expr> slot_col;
  for (std::size_t k = 0; k < n; ++k) slot_col.push_back(ctx_.int_const(("slot_" + std::to_string(k)).c_str()));
  z3::expr_vector slots(ctx_);
  for (int i : npns_) {
    z3::expr sl = ctx_.int_const(("slot_of_" + dname(i)).c_str());
    slots.push_back(sl);
    add("npn.slot.range[" + dname(i) + "]", sl >= 0 && sl < static_cast<int>(n));
    for (std::size_t k = 0; k < n; ++k)
      add("npn.slot[" + dname(i) + "," + std::to_string(k) + "]", z3::implies(sl == static_cast<int>(k), col_[i] == slot_col[k]));
  }
  add("npn.slot.distinct", z3::distinct(slots));
  // A flattened hierarchical cell keeps each instance's npn13G2 together, instances in
  // schematic order ("XA/Q1" before "XB/Q1"): the partition that keeps large cells fast.
  auto group = [&](int i) {
    const std::string& nm = dname(i);
    auto slash = nm.find('/');
    return slash == std::string::npos ? std::string() : nm.substr(0, slash);
  };
  std::vector<std::string> order;
  for (int i : npns_)
    if (std::find(order.begin(), order.end(), group(i)) == order.end()) order.push_back(group(i));
  if (order.size() > 1) {
    auto rank = [&](int i) { return std::find(order.begin(), order.end(), group(i)) - order.begin(); };
    for (std::size_t a = 0; a < n; ++a)
      for (std::size_t b = 0; b < n; ++b)
        if (rank(npns_[a]) < rank(npns_[b]))
          add("npn.group.order[" + dname(npns_[a]) + "," + dname(npns_[b]) + "]", slots[static_cast<int>(a)] < slots[static_cast<int>(b)]);
  }
  // Per-slot extents: constants when every npn has one footprint, else chosen with the device.
  std::set<const Footprint*> fps;
  for (int i : npns_) fps.insert(s_.devices[i].fp);
  auto ext = [&](const char* what, std::size_t k, Coord Rect::*field, const char* layer) {
    if (fps.size() == 1) return num(rel(npns_.front(), layer).*field);
    z3::expr v = ctx_.int_const((std::string(what) + "_" + std::to_string(k)).c_str());
    for (std::size_t j = 0; j < n; ++j)
      add(std::string(what) + "[" + dname(npns_[j]) + "," + std::to_string(k) + "]",
          z3::implies(slots[static_cast<int>(j)] == static_cast<int>(k), v == num(rel(npns_[j], layer).*field)));
    return v;
  };
  std::vector<z3::expr> bb_l, bb_r, tr_l, tr_r, ac_l, ac_r;
  for (std::size_t k = 0; k < n; ++k) {
    bb_l.push_back(ext("bbox_left", k, &Rect::x0, "pSD"));
    bb_r.push_back(ext("bbox_right", k, &Rect::x1, "pSD"));
    tr_l.push_back(ext("trans_left", k, &Rect::x0, "TRANS"));
    tr_r.push_back(ext("trans_right", k, &Rect::x1, "TRANS"));
    ac_l.push_back(ext("ring_left", k, &Rect::x0, "Activ"));
    ac_r.push_back(ext("ring_right", k, &Rect::x1, "Activ"));
  }
  // Inside the cell, pSD half its spacing from the side edges (pSD.b across the abutment).
  Coord half_psd = (r_.psd_space + 1) / 2;
  add("cell.left(pSD.b)[slot 0]", col_x(slot_col.front()) + bb_l.front() >= num(half_psd));
  add("cell.right(pSD.b)[slot " + std::to_string(n - 1) + "]", col_x(slot_col.back()) + bb_r.back() <= num(sw) * W_ - num(half_psd));
  for (std::size_t k = 0; k + 1 < n; ++k) {
    std::string pair = "[slot " + std::to_string(k) + "," + std::to_string(k + 1) + "]";
    z3::expr gap = num(sw) * (slot_col[k + 1] - slot_col[k]);
    add("npn.pitch(Act.b)" + pair, gap + ac_l[k + 1] - tr_r[k] >= num(r_.act_space) && gap + tr_l[k + 1] - ac_r[k] >= num(r_.act_space));
  }
  // The bound assumes the narrowest npn in every slot.
  Coord pitch = 0, left = 0, right = 0;
  for (int i : npns_) {
    Rect tr = rel(i, "TRANS"), ac = rel(i, "Activ"), bb = rel(i, "pSD");
    Coord p = std::max(tr.x1 - ac.x0, ac.x1 - tr.x0) + r_.act_space;
    if (pitch == 0 || p < pitch) pitch = p;
    left = std::min(left, bb.x0);
    right = std::max(right, bb.x1);
  }
  Coord first = ceil_div((r_.psd_space + 1) / 2 - left - sw / 2, sw);
  Coord last = first + ceil_div(pitch, sw) * static_cast<Coord>(n - 1);
  lower_bound_ = static_cast<int>(ceil_div(sw * last + sw / 2 + right + (r_.psd_space + 1) / 2, sw));
}

// The npn row sits between the rows: TRANS keeps npnG2.d1/d2/e from their poly,
// SalBlock and contacts; its pSD and substrate ring keep pSD.b and Act.b from theirs.
void Model::npn_row_rules() {
  if (npns_.empty()) return;
  struct Clearance { const char *npn_layer, *row_layer; Coord rule; const char* name; };
  const Clearance rules[] = {{"TRANS", "GatPoly", r_.trans_poly, "npnG2.d1"},
                             {"TRANS", "SalBlock", r_.trans_sal, "npnG2.d2"},
                             {"TRANS", "Cont", r_.trans_cont, "npnG2.e"},
                             {"pSD", "pSD", r_.psd_space, "pSD.b"},
                             {"Activ", "Activ", r_.act_space, "Act.b"}};
  Coord b_bar = 0;
  for (int i : npns_) b_bar = std::min(b_bar, s_.devices[i].fp->terminal("B", "Metal1").second.y0);
  for (const Clearance& c : rules)
    for (int i : npns_) {
      Rect own = s_.devices[i].fp->layer_bbox(c.npn_layer);
      for (const auto& d : s_.devices) {
        if (d.row == Row::Npn || !d.fp->has_layer(c.row_layer)) continue;
        Rect b = d.fp->layer_bbox(c.row_layer).moved(0, d.origin_y);
        std::string name = std::string(c.name) + "[" + dname(i) + "," + d.dev->name + "]";
        if (d.row == Row::Lower) add(name, npn_y() + num(own.y0) >= num(b.y1 + c.rule));
        if (d.row == Row::Upper) add(name, npn_y() + num(own.y1) <= num(b.y0 - c.rule));
      }
    }
  for (int i : npns_) {
    add("cell.bottom[" + dname(i) + "]", npn_y() + num(s_.devices[i].fp->bbox.y0) >= 0);
    add("cell.top[" + dname(i) + "]", npn_y() + num(s_.devices[i].fp->bbox.y1) <= num(t_.height()));
  }
  Coord bias_top = t_.track_y(t_.bias_track) + t_.bias_width / 2;
  add("M1.b[bias line,npn base]", npn_y() + num(b_bar) >= num(bias_top + r_.m1_space));
}

// Each net's track in each channel lies between the channel's Metal1 neighbours (M1.b);
// a net on both channels crosses the npn row on a feedthrough clear of every emitter strip.
void Model::channel_rules() {
  Coord half = t_.m1_wire / 2;
  Coord bias_bottom = t_.track_y(t_.bias_track) - t_.bias_width / 2;
  Coord bias_top = t_.track_y(t_.bias_track) + t_.bias_width / 2;
  if (bias_bottom - r_.m1_space < lower_m1_top_)
    throw Error(s_.name + ": a VEE-row device reaches the bias line (M1.b): shorten it or raise bias_track");
  Coord c_bar = 0, b_bar = 0;
  for (int i : npns_) {
    c_bar = std::max(c_bar, s_.devices[i].fp->terminal("C", "Metal1").second.y1);
    b_bar = std::min(b_bar, s_.devices[i].fp->terminal("B", "Metal1").second.y0);
  }
  // Without npn13G2 the channels meet in the middle of the slice.
  z3::expr up_floor = npns_.empty() ? num(t_.height() / 2) : npn_y() + num(c_bar);
  z3::expr dn_ceiling = npns_.empty() ? num(t_.height() / 2) : npn_y() + num(b_bar);
  // Beyond the rows: tracks between the GND row and the GND rail, and between the VEE
  // rail and the bias line, where a segment keeps clear of each row device's Metal1 it
  // would meet (M1.e against the rails and the row devices, wide or not).
  const Coord tp = t_.track_pitch;
  auto first_track_above = [&](Coord y) { return static_cast<int>(ceil_div(y + half - tp / 2, tp)); };  // lowest track with its bottom >= y
  auto last_track_below = [&](Coord y) { Coord v = y - half - tp / 2; return static_cast<int>(v >= 0 ? v / tp : -ceil_div(-v, tp)); };
  const int up_ext_hi = last_track_below(t_.height() - t_.rail_half() - r_.m1_wide_space);
  const int dn_ext_lo = first_track_above(t_.rail_half() + r_.m1_wide_space);
  const int dn_ext_hi = last_track_below(bias_bottom - r_.m1_space);
  bias_adjacent_ = {dn_ext_hi, first_track_above(bias_top + r_.m1_space)};
  Coord seg_ext = r_.via1_size / 2 + r_.via1_endcap;  // as slice_layout.cpp draws a segment, short ones grown to M1.d
  {
    Coord need = static_cast<Coord>(r_.m1_area_nm2 / static_cast<double>(t_.m1_wire)) + 1;
    if (need > 2 * seg_ext) seg_ext += r_.on_grid((need - 2 * seg_ext + 1) / 2);
  }
  if (verbose())
    std::fprintf(stderr, "%s: beyond-row tracks up ..%d, dn %d..%d; bias neighbours %d %d\n", s_.name.c_str(), up_ext_hi, dn_ext_lo,
                 dn_ext_hi, bias_adjacent_.first, bias_adjacent_.second);
  // Track t of a net in a beyond-row band keeps M1.e from row device i's Metal1.
  auto clear_of_row = [&](const NetVars& v, bool up, int i) {
    const PlacedDevice& d = s_.devices[i];
    Rect m1 = d.fp->layer_bbox("Metal1").moved(-d.column_anchor_x, d.origin_y);
    const z3::expr& t = up ? v.t_up : v.t_dn;
    z3::expr meets = track_y(t) - num(half + r_.m1_wide_space) < num(m1.y1) && track_y(t) + num(half + r_.m1_wide_space) > num(m1.y0);
    z3::expr lo = up ? v.lo_up : v.lo_dn, hi = up ? v.hi_up : v.hi_dn;
    z3::expr left = col_x(hi) + num(seg_ext + r_.m1_wide_space) <= col_x(col_[i]) + num(m1.x0);
    z3::expr right = col_x(lo) - num(seg_ext + r_.m1_wide_space) >= col_x(col_[i]) + num(m1.x1);
    return z3::implies(meets, left || right);
  };
  for (const std::string& n : s_.nets) {
    NetVars& v = nv_.at(n);
    add("channel.up.low(M1.b)[" + n + "]", z3::implies(v.in_up, track_y(v.t_up) - num(half + r_.m1_space) >= up_floor));
    z3::expr up_core = track_y(v.t_up) + num(half + r_.m1_space) <= num(upper_m1_bottom_);
    z3::expr up_beyond = v.line == Line::None ? v.t_up <= up_ext_hi : ctx_.bool_val(false);
    for (std::size_t i = 0; i < s_.devices.size(); ++i)
      if (s_.devices[i].row == Row::Upper && s_.devices[i].fp->has_layer("Metal1")) up_beyond = up_beyond && clear_of_row(v, true, static_cast<int>(i));
    add("channel.up.high(M1.b,M1.e)[" + n + "]", z3::implies(v.in_up, up_core || up_beyond));
    z3::expr dn_core = track_y(v.t_dn) - num(half + r_.m1_space) >= num(bias_top);
    z3::expr dn_beyond = v.line == Line::None ? v.t_dn >= dn_ext_lo && v.t_dn <= dn_ext_hi : ctx_.bool_val(false);
    for (std::size_t i = 0; i < s_.devices.size(); ++i)
      if (s_.devices[i].row == Row::Lower && s_.devices[i].fp->has_layer("Metal1")) dn_beyond = dn_beyond && clear_of_row(v, false, static_cast<int>(i));
    add("channel.dn.low(M1.b,M1.e)[" + n + "]", z3::implies(v.in_dn, dn_core || dn_beyond));
    add("channel.dn.high(M1.b)[" + n + "]", z3::implies(v.in_dn, track_y(v.t_dn) + num(half + r_.m1_space) <= dn_ceiling));
    add("span.order[" + n + "]", v.lo_up <= v.hi_up && v.lo_dn <= v.hi_dn);
    // A span ends at the columns it serves (stubs, feedthrough, drop), never beyond.
    for (bool up : {true, false}) {
      const z3::expr &lo = up ? v.lo_up : v.lo_dn, &hi = up ? v.hi_up : v.hi_dn;
      z3::expr lo_at = v.both && lo == v.feed, hi_at = v.both && hi == v.feed;
      if (v.line != Line::None && (v.line == Line::GndRail) == up) {
        lo_at = lo_at || lo == v.drop;
        hi_at = hi_at || hi == v.drop;
      }
      for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
        if (s_.stubs[k].net != n || s_.stubs[k].end != StubSpec::End::Track) continue;
        z3::expr side = up ? up_[k] : !up_[k];
        lo_at = lo_at || (side && lo == stub_col(k));
        hi_at = hi_at || (side && hi == stub_last(k));
      }
      add(std::string(up ? "span.up" : "span.dn") + ".ends[" + n + "]", z3::implies(up ? v.in_up : v.in_dn, lo_at && hi_at));
    }
    z3::expr feed_ok = v.feed >= 0 && v.feed < W_ && v.lo_up <= v.feed && v.feed <= v.hi_up && v.lo_dn <= v.feed && v.feed <= v.hi_dn;
    add("feed.span[" + n + "]", z3::implies(v.both, feed_ok));
    for (int i : npns_) {
      Rect e2 = s_.devices[i].fp->terminal("E", "Metal2").second.moved(-s_.devices[i].column_anchor_x, 0);
      Coord clear = std::max(-e2.x0, e2.x1) + r_.m2_space + t_.m2_wire / 2;
      int cols = static_cast<int>(ceil_div(clear, t_.site_width));
      add("feed.clear(Mn.b)[" + n + "," + dname(i) + "]", z3::implies(v.both, v.feed - col_[i] >= cols || col_[i] - v.feed >= cols));
    }
    if (v.line == Line::None) continue;
    // The drop from the track to the rail or bias line: inside the span, long enough for Mn.d.
    bool up = v.line == Line::GndRail;
    z3::expr lo = up ? v.lo_up : v.lo_dn, hi = up ? v.hi_up : v.hi_dn, tr = up ? v.t_up : v.t_dn;
    add("drop.span[" + n + "]", v.drop >= 0 && v.drop < W_ && lo <= v.drop && v.drop <= hi);
    if (v.line == Line::Bias)
      add("drop.length(Mn.d)[" + n + "]", track_y(tr) >= num(t_.track_y(t_.bias_track) + min_stub_length("")));
  }
}

z3::expr Model::terminal_y(std::size_t k, bool up) {
  const StubSpec& st = s_.stubs[k];
  const PlacedDevice& d = s_.devices[st.device];
  if (st.via_at_device) {
    Rect b = d.fp->terminal(st.terminal, "Metal1").second;
    Coord cy = (b.y0 + b.y1) / 2;
    return d.row == Row::Npn ? npn_y() + num(cy) : num(d.origin_y + cy);
  }
  Rect b = d.fp->terminal(st.terminal, "Metal2").second;  // npn emitter strip edge
  return npn_y() + num(up ? b.y1 : b.y0);
}

Coord Model::min_stub_length(const std::string& net) const {
  if (!net.empty() && s_.netlist->has_port(net) && line_of(net) == Line::None)
    return t_.pin_min_length();  // enough Metal3 crossings for two on-grid access points
  // Mn.d: a stub with a via pad at each end must reach the minimum Metal2 area.
  Coord len = static_cast<Coord>(r_.m2_area_nm2 / static_cast<double>(t_.m2_wire)) + 1;
  return len - 2 * (r_.via1_size / 2 + r_.m2_via_encl);
}

// Stubs run from their terminal to their net's track in the channel they use, each long
// enough for Mn.d; a signal pin's net has at least one stub long enough for access.
void Model::stub_rules() {
  std::map<std::string, z3::expr> pin_long;
  for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
    const StubSpec& st = s_.stubs[k];
    if (st.end != StubSpec::End::Track) continue;  // rails and the bias line are fixed
    const PlacedDevice& d = s_.devices[st.device];
    std::string nm = "[" + sname(st) + "]";
    NetVars& v = nv_.at(st.net);
    z3::expr col = stub_col(k), last = stub_last(k);
    add("span.up" + nm, z3::implies(up_[k], v.lo_up <= col && last <= v.hi_up));
    add("span.dn" + nm, z3::implies(!up_[k], v.lo_dn <= col && last <= v.hi_dn));
    // An emitter onto its degeneration resistor: the same columns, one Metal2 bar.
    if (st.with >= 0) add("stub.with" + nm, up_[k] == up_[st.with] && col == stub_col(st.with));
    // Length from the terminal towards the track, positive when the stub is long enough.
    z3::expr len_up = (d.row == Row::Lower ? track_y(v.t_dn) - terminal_y(k, false)
                                           : d.row == Row::Upper ? terminal_y(k, true) - track_y(v.t_up)
                                                                 : track_y(v.t_up) - terminal_y(k, true));
    z3::expr len_dn = (d.row == Row::Npn ? terminal_y(k, false) - track_y(v.t_dn) : len_up);
    z3::expr len = d.row == Row::Npn ? z3::ite(up_[k], len_up, len_dn) : len_up;
    add("stub.length(Mn.d)" + nm, len >= num(min_stub_length("")));
    bool pin_elsewhere = !st.pin && std::any_of(s_.stubs.begin(), s_.stubs.end(), [&](const StubSpec& o) { return o.pin && o.net == st.net; });
    if (min_stub_length(st.net) > min_stub_length("") && !pin_elsewhere) {
      z3::expr longer = len >= num(min_stub_length(st.net));
      auto it = pin_long.find(st.net);
      if (it == pin_long.end())
        pin_long.emplace(st.net, longer);
      else
        it->second = it->second || longer;
    }
  }
  for (const auto& [net, any] : pin_long) add("pin.length(3 Metal3 tracks)[" + net + "]", any);
}

// Metal2 verticals of different nets in one zone (channel plus the row beyond it) never
// share a column: at 0.48 um pitch their via pads keep Mn.b.
void Model::zone_column_rules() {
  struct Item { std::string name, net; z3::expr col, active; };
  for (bool upper : {true, false}) {
    std::vector<Item> items;
    for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
      const StubSpec& st = s_.stubs[k];
      for (int j = 0; j < st.width; ++j)  // a wide stub holds each of its columns
        items.push_back({sname(st) + (j ? "#" + std::to_string(j) : ""), st.net, j ? stub_col(k) + j : stub_col(k),
                         upper ? up_[k] : !up_[k]});
    }
    for (const std::string& n : s_.nets) {
      const NetVars& v = nv_.at(n);
      items.push_back({"feed:" + n, n, v.feed, v.both});
      if (v.line != Line::None && (v.line == Line::GndRail) == upper) items.push_back({"drop:" + n, n, v.drop, ctx_.bool_val(true)});
    }
    for (std::size_t a = 0; a < items.size(); ++a)
      for (std::size_t b = a + 1; b < items.size(); ++b) {
        if (items[a].net == items[b].net) continue;
        add(std::string(upper ? "zone.up" : "zone.dn") + ".column(Mn.b)[" + items[a].name + "," + items[b].name + "]",
            z3::implies(items[a].active && items[b].active, items[a].col != items[b].col));
      }
  }
}

// Two nets on one track keep two columns apart: M1.b between the segments and Mn.b
// between the via pads at their ends.
void Model::track_spacing_rules() {
  for (std::size_t a = 0; a < s_.nets.size(); ++a)
    for (std::size_t b = a + 1; b < s_.nets.size(); ++b) {
      NetVars &u = nv_.at(s_.nets[a]), &w = nv_.at(s_.nets[b]);
      std::string pair = "[" + s_.nets[a] + "," + s_.nets[b] + "]";
      add("track.up(M1.b)" + pair, z3::implies(u.seg_up && w.seg_up && u.t_up == w.t_up, u.hi_up + 2 <= w.lo_up || w.hi_up + 2 <= u.lo_up));
      add("track.dn(M1.b)" + pair, z3::implies(u.seg_dn && w.seg_dn && u.t_dn == w.t_dn, u.hi_dn + 2 <= w.lo_dn || w.hi_dn + 2 <= u.lo_dn));
    }
}

// Coupling. A net is quiet when it touches the tail source (an npn13G2 whose base is on
// the bias line: its collector, the tail node, and its degenerated emitter); every other
// routed net that is not a rail switches. Two switching nets never run on neighbouring
// tracks of one channel where their spans overlap (0.18 um of Metal1 sidewall; between a
// differential pair, or a base and its own collector, the charge is Miller-doubled), and no
// switching net runs on the tracks beside the bias line. Loaded nets (a load resistor to
// GND) are the resistive nodes whose wire the descent weighs more (solve()).
void Model::coupling_rules() {
  std::set<std::string> quiet;
  for (const auto& d : s_.devices)
    if (d.dev->model == "npn13G2" && d.dev->net("B") == t_.bias_net) {
      quiet.insert(d.dev->net("C"));
      quiet.insert(d.dev->net("E"));
    }
  for (const auto& d : s_.devices)
    if (d.dev->model == "rppd" || d.dev->model == "rsil") {
      std::string a = d.dev->net("P"), b = d.dev->net("M");
      if (a == "GND" && nv_.count(b)) loaded_.insert(b);
      if (b == "GND" && nv_.count(a)) loaded_.insert(a);
    }
  std::vector<std::string> fast;
  for (const std::string& n : s_.nets)
    if (line_of(n) == Line::None && !quiet.count(n)) fast.push_back(n);
  for (std::size_t i = 0; i < fast.size(); ++i)
    for (std::size_t j = i + 1; j < fast.size(); ++j) {
      const NetVars &a = nv_.at(fast[i]), &b = nv_.at(fast[j]);
      std::string nm = "[" + fast[i] + "," + fast[j] + "]";
      add("coupling.up(neighbour track)" + nm, z3::implies(a.seg_up && b.seg_up && (a.t_up - b.t_up == 1 || b.t_up - a.t_up == 1),
                                                           a.hi_up < b.lo_up || b.hi_up < a.lo_up));
      add("coupling.dn(neighbour track)" + nm, z3::implies(a.seg_dn && b.seg_dn && (a.t_dn - b.t_dn == 1 || b.t_dn - a.t_dn == 1),
                                                           a.hi_dn < b.lo_dn || b.hi_dn < a.lo_dn));
    }
  for (const std::string& n : fast) {
    const NetVars& v = nv_.at(n);
    add("coupling.bias(neighbour track)[" + n + "]",
        z3::implies(v.seg_dn, v.t_dn != bias_adjacent_.first && v.t_dn != bias_adjacent_.second));
  }
}

Solution Model::read(const z3::model& m) {
  auto iv = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int(); };
  Solution sol;
  sol.sites = iv(W_);
  sol.npn_row_k = iv(kn_);
  for (const auto& c : col_) sol.column.push_back(iv(c));
  for (const auto& u : up_) sol.stub_up.push_back(m.eval(u, true).is_true());
  for (const std::string& n : s_.nets) {
    NetVars& v = nv_.at(n);
    if (m.eval(v.in_up, true).is_true()) {
      sol.track_up[n] = iv(v.t_up);
      sol.span_up[n] = {iv(v.lo_up), iv(v.hi_up)};
      sol.seg_up[n] = m.eval(v.seg_up, true).is_true();
    }
    if (m.eval(v.in_dn, true).is_true()) {
      sol.track_down[n] = iv(v.t_dn);
      sol.span_down[n] = {iv(v.lo_dn), iv(v.hi_dn)};
      sol.seg_down[n] = m.eval(v.seg_dn, true).is_true();
    }
    if (m.eval(v.both, true).is_true()) sol.feed[n] = iv(v.feed);
    if (v.line != Line::None) sol.drop[n] = iv(v.drop);
  }
  if (verbose()) {
    std::fprintf(stderr, "%s: npn_row_k %d\n", s_.name.c_str(), sol.npn_row_k);
    for (const std::string& n : s_.nets) {
      std::string line = n + ":";
      if (sol.track_up.count(n))
        line += " up t" + std::to_string(sol.track_up[n]) + " [" + std::to_string(sol.span_up[n].first) + "," +
                std::to_string(sol.span_up[n].second) + "]" + (sol.seg_up[n] ? "" : " noseg");
      if (sol.track_down.count(n))
        line += " dn t" + std::to_string(sol.track_down[n]) + " [" + std::to_string(sol.span_down[n].first) + "," +
                std::to_string(sol.span_down[n].second) + "]" + (sol.seg_down[n] ? "" : " noseg");
      if (sol.feed.count(n)) line += " feed " + std::to_string(sol.feed[n]);
      std::fprintf(stderr, "  %s\n", line.c_str());
    }
  }
  return sol;
}

SolveResult Model::solve(const SolveOptions& opt) {
  auto t0 = std::chrono::steady_clock::now();
  z3::set_param("smt.random_seed", static_cast<int>(opt.seed));
  z3::set_param("sat.random_seed", static_cast<int>(opt.seed));
  SolveResult res;
  z3::solver sv(ctx_);
  std::set<std::string> seen;
  for (const auto& [name, e] : cons_) {
    if (!seen.insert(name).second) throw Error("internal: constraint name used twice: " + name);
    if (opt.sites)
      sv.add(e, name.c_str());  // tracked, so that UNSAT names its constraints
    else
      sv.add(e);
  }
  int sites = 0;
  if (opt.sites) {
    sites = *opt.sites;
    std::string wname = "cell.width=" + std::to_string(sites);
    sv.add(W_ == sites, wname.c_str());
    if (sv.check() != z3::sat) {
      for (const auto& c : sv.unsat_core()) {
        std::string name = c.to_string();
        if (name.size() > 1 && name.front() == '|') name = name.substr(1, name.size() - 2);
        res.core.push_back(name);
      }
      std::sort(res.core.begin(), res.core.end());
      res.seconds = elapsed(t0);
      return res;
    }
  } else {
    // The narrowest width: up from the slot chain's bound, one site at a time, each a plain
    // satisfiability check (cheaper than an optimising search over all widths).
    // Each probe has a fixed resource budget; a probe that runs out counts as "not
    // found" and the search moves on, so the width is then not proven minimal (said so).
    z3::params probe(ctx_);
    probe.set("rlimit", kProbeRlimit);
    sv.set(probe);
    for (sites = lower_bound_; sites <= lower_bound_ + kMaxExtraSites; ++sites) {
      sv.push();
      sv.add(W_ == sites);
      z3::check_result r = sv.check();
      if (r == z3::sat) break;
      if (r == z3::unknown) res.proven_minimal = false;
      sv.pop();
      if (verbose()) std::fprintf(stderr, "%s: %d sites %s\n", s_.name.c_str(), sites, r == z3::unsat ? "UNSAT" : "not found");
    }
    if (sites > lower_bound_ + kMaxExtraSites)
      throw Error(s_.name + ": no slice up to " + std::to_string(sites - 1) + " sites satisfies the template");
  }
  if (verbose()) std::fprintf(stderr, "%s: width %d sites after %.2f s\n", s_.name.c_str(), sites, elapsed(t0));
  z3::model best = sv.get_model();
  // Then shorter channel segments at that width: descend on total span (loaded nets weighted
  // kLoadedWeight), a bounded number of steps, each with a fixed resource budget, so the
  // result is the same on every machine.
  z3::expr wire = ctx_.int_val(0);
  for (const std::string& n : s_.nets) {
    NetVars& v = nv_.at(n);
    z3::expr len = z3::ite(v.in_up, v.hi_up - v.lo_up, ctx_.int_val(0)) + z3::ite(v.in_dn, v.hi_dn - v.lo_dn, ctx_.int_val(0));
    wire = wire + (loaded_.count(n) ? ctx_.int_val(kLoadedWeight) * len : len);
  }
  z3::params budget(ctx_);
  budget.set("rlimit", kStepRlimit);
  sv.set(budget);
  // Each step asks for a cut of `cut` columns (a quarter of the wire at first); a refused
  // cut (proven impossible or out of its step budget) is halved. The descent stops at a
  // refused one-column cut, after kRefusedSteps refusals, after kWireSteps steps, or when
  // it has spent kDescentRlimit resource units (work, not time: the same on every machine).
  auto rlimit_count = [&]() {
    z3::stats st = sv.statistics();
    for (unsigned i = 0; i < st.size(); ++i)
      if (st.key(i) == "rlimit count") return st.is_uint(i) ? static_cast<double>(st.uint_value(i)) : st.double_value(i);
    return 0.0;
  };
  const double spent0 = rlimit_count();
  int cut = std::max(1, best.eval(wire, true).get_numeral_int() / 4), refused = 0;
  for (int step = 0; step < kWireSteps && rlimit_count() - spent0 < kDescentRlimit; ++step) {
    int w = best.eval(wire, true).get_numeral_int();
    sv.push();
    sv.add(wire <= w - cut);
    z3::check_result r = sv.check();
    if (verbose())
      std::fprintf(stderr, "  step %d: wire <= %d %s at %.2f s, %.0fM\n", step, w - cut,
                   r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown", elapsed(t0), (rlimit_count() - spent0) / 1e6);
    if (r == z3::sat) {
      best = sv.get_model();
      sv.pop();
      sv.add(wire <= best.eval(wire, true));
      continue;
    }
    sv.pop();
    if (r == z3::unsat) sv.add(wire > w - cut);
    if (cut == 1 || ++refused >= kRefusedSteps) break;
    cut /= 2;
  }
  if (verbose()) std::fprintf(stderr, "%s: wire %d, done after %.2f s\n", s_.name.c_str(), best.eval(wire, true).get_numeral_int(), elapsed(t0));
  res.sat = true;
  res.sol = read(best);
  res.seconds = elapsed(t0);
  return res;
}

}  // namespace

SolveResult solve_slice(const Slice& s, const SliceTemplate& t, const SliceRules& r, const SolveOptions& opt) {
  Model m(s, t, r);
  return m.solve(opt);
}

}  // namespace urchin
