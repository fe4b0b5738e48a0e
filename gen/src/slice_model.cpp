// The SMT model of a slice: the two npn rows' heights, device columns, emitter stub sides,
// the three channels' tracks, spans, feedthroughs and drops to the rails, one function per
// rule family. Every constraint carries a name, so that an infeasible width reports the
// rules that forbid it.
#include <z3++.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <set>
#include <tuple>

#include "urchin/error.h"
#include "urchin/slice.h"

namespace urchin {
namespace {

constexpr int kWireSteps = 40;              // wire-length descent steps after the width is found
constexpr int kMaxExtraSites = 200;         // widths tried above the slot chains' bound
constexpr unsigned kStepRlimit = 10000000;   // z3 resource units per descent step (work, not time)
constexpr unsigned kProbeRlimit = 60000000; // z3 resource units per width probe
static_assert(kFixedRlimit == 4 * kProbeRlimit, "a fixed width's solve gets four width probes' budget (slice.h)");
constexpr double kGlobalRlimit = 30e6;      // z3 resource units for the descent over the whole model
constexpr double kDescentRlimit = 200e6;     // z3 resource units for the whole descent (then by neighbourhoods)
constexpr int kRefusedSteps = 16;            // descent steps that may fail (proven or out of budget) before it stops
constexpr double kHoodRlimit = 30e6;        // z3 resource units for one neighbourhood's descent
constexpr int kHoodRefusals = 4;            // refused steps that end one neighbourhood's descent
// The descent's weights per column of a net's Metal1 span: a wire's delay is its capacitance
// (the same per um on every 0.24 um Metal1 track of the 0.42 um grid) times the resistance
// that charges it. A loaded net (a collector, charged through its load resistor to GND: a
// few hundred ohm) weighs most, and most of all when it is a latch's cross-coupled pair (each
// net the base of an npn whose collector is the other: the regenerative loop that sets the
// latch's speed); a switching emitter or base node driven by an emitter (1/gm, tens of ohm)
// less; a quiet net (the bias line, the rails) least. The tail's own nets are quiet but carry
// its whole current: a degenerated emitter (an npn's emitter onto its resistor to VEE) adds
// its wire's resistance to the degeneration and lowers that current (the RC extraction of
// ecl_div2 lost 0.5 mA to 12 um of it), the tail node (the tail's collector) drops it out of
// the tail's VCE headroom (ecl_outbuf's 8 mA through 35 ohm of a 10 um track: its RC-extracted
// tail fell out of its window at VEE -5 %): both weigh as much as the feedback pair.
constexpr int kQuietWeight = 1;
constexpr int kSwitchingWeight = 2;
constexpr int kLoadedWeight = 6;
constexpr int kFeedbackWeight = 8;
constexpr int kCurrentWeight = 8;

bool verbose() { return std::getenv("URCHIN_VERBOSE") != nullptr; }
double cpu_since(std::clock_t c0) { return static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC; }
Coord ceil_div(Coord a, Coord b) { return a >= 0 ? (a + b - 1) / b : -((-a) / b); }

// Which line a rail-like net drops to; its drop lives in that line's channel (GND: U, VEE and
// the bias line: L).
enum class Line { None, GndRail, VeeRail, Bias };
int line_channel(Line l) { return l == Line::None ? -1 : l == Line::GndRail ? kU : kL; }
const char* kRowName[2] = {"top", "bottom"};

class Model {
 public:
  Model(const Slice& s, const SliceTemplate& t, const SliceRules& r)
      : s_(s), t_(t), r_(r), W_(ctx_.int_const("sites")) {
    ky_.push_back(ctx_.int_const("row_top"));
    ky_.push_back(ctx_.int_const("row_bottom"));
    for (std::size_t i = 0; i < s_.devices.size(); ++i) {
      const Row row = s_.devices[i].row;
      if (is_npn_row(row)) rows_[row == Row::Top ? 0 : 1].push_back(static_cast<int>(i));
    }
    measure();
    make_variables();
    placement_rules();
    for (int row : {0, 1}) npn_slot_rules(row);
    group_rules();
    lower_bound_ = std::max(lower_bound_, s_.min_sites);
    npn_row_rules();
    band_clearance_rules();
    channel_rules();
    obstacle_rules();
    stub_rules();
    zone_column_rules();
    track_spacing_rules();
    coupling_rules();
  }

  SolveResult solve(const SolveOptions& opt);

 private:
  struct NetVars {
    std::vector<z3::expr> t, lo, hi, in, seg;  // per channel
    std::vector<z3::expr> feed, cross;         // across the top row (U-M), the bottom row (M-L)
    z3::expr drop;
    Line line;
  };
  struct Piece { int device; Rect box; std::string net; std::string name; };  // band device Metal1

  void add(const std::string& name, const z3::expr& e) { cons_.emplace_back(name, e); }
  z3::expr num(Coord v) { return ctx_.int_val(static_cast<int64_t>(v)); }
  z3::expr col_x(const z3::expr& c) { return num(t_.site_width) * c + num(t_.site_width / 2); }
  z3::expr track_y(const z3::expr& k) { return num(t_.track_pitch) * k + num(t_.track_pitch / 2); }
  z3::expr row_y(int row) { return num(r_.grid) * ky_[row]; }
  int row_of(int i) const { return s_.devices[i].row == Row::Top ? 0 : 1; }
  std::string dname(int i) const { return s_.devices[i].dev->name; }
  std::string sname(const StubSpec& st) const { return dname(st.device) + "." + st.terminal; }
  Rect rel(int i, const std::string& layer) const {  // a device layer's box, x relative to its column
    const PlacedDevice& d = s_.devices[i];
    return d.fp->layer_bbox(layer).moved(-d.column_anchor_x, 0);
  }
  z3::expr stub_col(std::size_t k) {  // a stub's first (leftmost) column
    const StubSpec& st = s_.stubs[k];
    z3::expr base = st.column_offset_up == st.column_offset_down
                        ? col_[st.device] + st.column_offset_up
                        : z3::ite(up_[k], col_[st.device] + st.column_offset_up, col_[st.device] + st.column_offset_down);
    return st.slide > 0 ? base + slide_[k] : base;
  }
  z3::expr stub_last(std::size_t k) {  // its last column (the same expression for a one-column stub)
    return s_.stubs[k].width == 1 ? stub_col(k) : stub_col(k) + (s_.stubs[k].width - 1);
  }
  // Whether stub k uses channel c (a constant unless its side is free).
  z3::expr uses(std::size_t k, int c) {
    const StubSpec& st = s_.stubs[k];
    const int cu = s_.channel(st, true), cd = s_.channel(st, false);
    z3::expr e = ctx_.bool_val(false);
    if (cu == c) e = e || up_[k];
    if (cd == c) e = e || !up_[k];
    return e.simplify();
  }
  Line line_of(const std::string& net) const {
    if (net == "GND") return Line::GndRail;
    if (net == "VEE") return Line::VeeRail;
    if (net == t_.bias_net) return Line::Bias;
    return Line::None;
  }
  z3::expr terminal_y(std::size_t k, bool up);
  Coord min_stub_length() const;
  z3::expr in_channel_range(int c, const z3::expr& t);

  void measure();
  void make_variables();
  void placement_rules();
  void npn_slot_rules(int row);
  void group_rules();
  void npn_row_rules();
  void band_clearance_rules();
  void channel_rules();
  void obstacle_rules();
  void stub_rules();
  void zone_column_rules();
  void track_spacing_rules();
  void coupling_rules();
  Solution read(const z3::model& m);

  const Slice& s_;
  const SliceTemplate& t_;
  const SliceRules& r_;
  z3::context ctx_;
  z3::expr W_;
  std::vector<z3::expr> ky_;               // npn row origins, in grid steps: [0] top, [1] bottom
  std::vector<int> rows_[2];               // the npns of each row
  std::vector<z3::expr> col_, up_, slide_;
  std::map<std::string, NetVars> nv_;
  std::vector<std::pair<std::string, z3::expr>> cons_;
  std::vector<Piece> pieces_;              // the band devices' Metal1, which tracks keep clear of
  int lower_bound_ = 1;                    // width bound of the npn slot chains alone
  std::pair<int, int> bias_adjacent_{0, 0};  // the tracks either side of the bias line
  std::set<std::string> loaded_;             // nets with a load resistor to GND: the slow, resistive nodes
  std::map<std::string, int> weight_;        // per net: its weight in the descent
  // npn extents shared by every row (the kit's npn13G2 grows along x only with Nx)
  Coord c_bar_top_ = 0, b_bar_bottom_ = 0;  // collector bar top, base bar bottom (relative to the row)
  Coord row_pitch_ = 0;                    // least vertical pitch of the rows: rings Act.b from the other row's TRANS
  Coord bias_y0_ = 0, bias_y1_ = 0;
  Coord ylo_[2] = {0, 0}, yhi_[2] = {0, 0};  // what each row's origin can be (for pruning constraints that always hold)
  Coord seg_ext_ = 0;                      // a Metal1 segment reaches this far beyond its end columns
};

// The rows' shared extents, the bias line, and each row's possible heights.
void Model::measure() {
  const Coord H = t_.height();
  bias_y0_ = t_.track_y(t_.bias_track) - t_.bias_width / 2;
  bias_y1_ = t_.track_y(t_.bias_track) + t_.bias_width / 2;
  Coord bb_lo = 0, bb_hi = 0;
  bool any = false;
  for (int row : {0, 1})
    for (int i : rows_[row]) {
      const Footprint& f = *s_.devices[i].fp;
      c_bar_top_ = std::max(c_bar_top_, f.terminal("C", "Metal1").second.y1);
      b_bar_bottom_ = std::min(b_bar_bottom_, f.terminal("B", "Metal1").second.y0);
      bb_lo = std::min(bb_lo, f.bbox.y0);
      bb_hi = std::max(bb_hi, f.bbox.y1);
      any = true;
    }
  for (int a : rows_[0])
    for (int b : rows_[1]) {
      Rect ta = s_.devices[a].fp->layer_bbox("TRANS"), ra = s_.devices[a].fp->layer_bbox("Activ");
      Rect tb = s_.devices[b].fp->layer_bbox("TRANS"), rb = s_.devices[b].fp->layer_bbox("Activ");
      row_pitch_ = std::max({row_pitch_, tb.y1 - ra.y0 + r_.act_space, rb.y1 - ta.y0 + r_.act_space});
    }
  // What the row origins can be: inside the cell, the base bars above the bias line, the
  // bottom row a pitch under the top row. Used only to leave out constraints that always hold.
  const Coord base_floor = bias_y1_ + r_.m1_space - b_bar_bottom_;
  for (int row : {0, 1}) {
    ylo_[row] = std::max(base_floor, rows_[row].empty() ? Coord(0) : r_.edge_keep() - bb_lo);
    yhi_[row] = rows_[row].empty() || !any ? H : H - r_.edge_keep() - bb_hi;
  }
  if (!rows_[0].empty() && !rows_[1].empty()) {
    ylo_[0] = std::max(ylo_[0], ylo_[1] + row_pitch_);
    yhi_[1] = std::min(yhi_[1], yhi_[0] - row_pitch_);
  }
  seg_ext_ = r_.via1_size / 2 + r_.via1_endcap;  // as slice_layout.cpp draws a segment, short ones grown to M1.d
  Coord need = static_cast<Coord>(r_.m1_area_nm2 / static_cast<double>(t_.m1_wire)) + 1;
  if (need > 2 * seg_ext_) seg_ext_ += r_.on_grid((need - 2 * seg_ext_ + 1) / 2);
  // The band devices' Metal1 (their heads, a tap's, an antenna's), with the net it carries
  // ("" for a rail's: every net keeps clear of it).
  for (std::size_t i = 0; i < s_.devices.size(); ++i) {
    const PlacedDevice& d = s_.devices[i];
    if (d.row != Row::Upper && d.row != Row::Lower) continue;
    auto net_of = [&](const std::string& term) {
      for (const StubSpec& st : s_.stubs)
        if (static_cast<std::size_t>(st.device) == i && st.terminal == term && st.end == StubSpec::End::Track) return st.net;
      return std::string();
    };
    for (const auto& [term, shapes] : d.fp->terminals)
      for (const auto& [layer, box] : shapes)
        if (layer == "Metal1") pieces_.push_back({static_cast<int>(i), box.moved(-d.column_anchor_x, d.origin_y), net_of(term), dname(i) + "." + term});
    for (const auto& [term, box] : d.own_m1)
      pieces_.push_back({static_cast<int>(i), box.moved(-d.column_anchor_x, d.origin_y), net_of(term), dname(i) + "." + term + "+"});
  }
}

void Model::make_variables() {
  for (std::size_t i = 0; i < s_.devices.size(); ++i) col_.push_back(ctx_.int_const(("col_" + dname(i)).c_str()));
  for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
    const StubSpec& st = s_.stubs[k];
    if (st.side == Side::Either)
      up_.push_back(ctx_.bool_const(("up_" + sname(st)).c_str()));
    else
      up_.push_back(ctx_.bool_val(st.side == Side::Up));
    slide_.push_back(ctx_.int_const(("slide_" + sname(st)).c_str()));
    if (st.slide > 0) add("stub.slide[" + sname(st) + "]", slide_.back() >= 0 && slide_.back() <= st.slide);
  }
  for (const std::string& n : s_.nets) {
    auto v = [&](const std::string& what) { return ctx_.int_const((what + "_" + n).c_str()); };
    const Line line = line_of(n);
    const int lc = line_channel(line);
    std::vector<z3::expr> in_stub, cnt;
    for (int c = 0; c < kChannels; ++c) {
      in_stub.push_back(ctx_.bool_val(false));
      cnt.push_back(ctx_.int_val(c == lc ? 1 : 0));  // the drop to the line counts as a use
    }
    for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
      if (s_.stubs[k].net != n || s_.stubs[k].end != StubSpec::End::Track) continue;
      for (int c = 0; c < kChannels; ++c) {
        z3::expr u = uses(k, c);
        in_stub[c] = in_stub[c] || u;
        cnt[c] = cnt[c] + z3::ite(u, ctx_.int_val(1), ctx_.int_val(0));
      }
    }
    // A net on the upper and the lower channel crosses the middle one too.
    z3::expr in_u = (in_stub[kU] || ctx_.bool_val(lc == kU)).simplify();
    z3::expr in_l = (in_stub[kL] || ctx_.bool_val(lc == kL)).simplify();
    z3::expr in_m = (in_stub[kM] || (in_u && in_l)).simplify();
    z3::expr cross_t = (in_u && in_m).simplify(), cross_b = (in_m && in_l).simplify();
    auto one = [&](const z3::expr& b) { return z3::ite(b, ctx_.int_val(1), ctx_.int_val(0)); };
    std::vector<z3::expr> seg = {(cnt[kU] + one(cross_t) >= 2).simplify(), (cnt[kM] + one(cross_t) + one(cross_b) >= 2).simplify(),
                                 (cnt[kL] + one(cross_b) >= 2).simplify()};
    std::vector<z3::expr> t, lo, hi;
    for (int c = 0; c < kChannels; ++c) {
      std::string ch = channel_name(c);
      t.push_back(v("track" + ch));
      lo.push_back(v("lo" + ch));
      hi.push_back(v("hi" + ch));
    }
    nv_.emplace(n, NetVars{t, lo, hi, {in_u, in_m, in_l}, seg, {v("feedT"), v("feedB")}, {cross_t, cross_b}, v("drop"), line});
  }
}

// Band devices inside the cell and Sal.b apart (SalBlock is the widest layer of rppd).
void Model::placement_rules() {
  add("cell.width>0", W_ > 0);
  if (s_.min_sites > 1) add("cell.width>=" + std::to_string(s_.min_sites) + "(filler)", W_ >= s_.min_sites);
  const Coord sw = t_.site_width;
  for (std::size_t i = 0; i < s_.devices.size(); ++i) {
    const PlacedDevice& d = s_.devices[i];
    if (is_npn_row(d.row)) continue;  // the npn slots carry their own bounds
    Coord left = d.fp->bbox.x0 - d.column_anchor_x, right = d.fp->bbox.x1 - d.column_anchor_x;
    add("cell.left[" + dname(i) + "]", col_x(col_[i]) + num(left) >= 0);
    add("cell.right[" + dname(i) + "]", col_x(col_[i]) + num(right) <= num(sw) * W_);
    // Across the abutment: Activ and pSD keep half their spacing from each side edge.
    for (auto [layer, space, rule] : {std::tuple<const char*, Coord, const char*>{"Activ", r_.act_space, "Act.b"},
                                      {"pSD", r_.psd_space, "pSD.b"},
                                      {"TopMetal1", r_.tm1_space, "TM1.b"},
                                      {"MIM", r_.mim_space, "Mim.b"},
                                      {"NWell", r_.nwell_space, "NW.b"},
                                      {"nBuLay", r_.nbl_space, "NBL.b"}}) {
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
      if (a.row != b.row || is_npn_row(a.row)) continue;
      // a well's tap and diode stand in one column, one above the other
      bool pair = std::any_of(s_.wells.begin(), s_.wells.end(), [&](const std::pair<int, int>& w) {
        return (w.first == static_cast<int>(i) && w.second == static_cast<int>(j)) || (w.first == static_cast<int>(j) && w.second == static_cast<int>(i));
      });
      if (pair) {
        add("well.column[" + dname(i) + "," + dname(j) + "]", col_[i] == col_[j]);
        continue;
      }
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
    for (int row : {0, 1})
      for (int i : rows_[row]) {
        z3::expr near = ctx_.bool_val(false);
        for (int j : taps) near = near || (col_[i] - col_[j] <= t_.tap_pitch_sites && col_[j] - col_[i] <= t_.tap_pitch_sites);
        add("tap.pitch[" + dname(i) + "]", near);
      }
}

// Each npn row as ordered slots, each npn in one slot. Neighbouring substrate rings may
// merge, but each ring stays Act.b clear of the neighbour's TRANS. The slot chains alone
// bound the width, so an infeasible width is refuted without trying permutations.
void Model::npn_slot_rules(int row) {
  const std::vector<int>& npns = rows_[row];
  if (npns.empty()) return;
  const std::string rn = kRowName[row];
  const Coord sw = t_.site_width;
  const std::size_t n = npns.size();
  std::vector<z3::expr> slot_col;
  for (std::size_t k = 0; k < n; ++k) slot_col.push_back(ctx_.int_const(("slot_" + rn + "_" + std::to_string(k)).c_str()));
  z3::expr_vector slots(ctx_);
  for (int i : npns) {
    z3::expr sl = ctx_.int_const(("slot_of_" + dname(i)).c_str());
    slots.push_back(sl);
    add("npn.slot.range[" + dname(i) + "]", sl >= 0 && sl < static_cast<int>(n));
    for (std::size_t k = 0; k < n; ++k)
      add("npn.slot[" + dname(i) + "," + std::to_string(k) + "]", z3::implies(sl == static_cast<int>(k), col_[i] == slot_col[k]));
  }
  add("npn.slot.distinct[" + rn + "]", z3::distinct(slots));
  // A flattened hierarchical cell keeps each instance's npn13G2 together, instances in
  // schematic order ("XA/Q1" before "XB/Q1"): the partition that keeps large cells fast.
  std::vector<std::string> order;
  for (int r2 : {0, 1})
    for (int i : rows_[r2]) {
      const std::string& nm = dname(i);
      auto slash = nm.find('/');
      std::string g = slash == std::string::npos ? std::string() : nm.substr(0, slash);
      if (std::find(order.begin(), order.end(), g) == order.end()) order.push_back(g);
    }
  if (order.size() > 1) {
    auto rank = [&](int i) {
      const std::string& nm = dname(i);
      auto slash = nm.find('/');
      std::string g = slash == std::string::npos ? std::string() : nm.substr(0, slash);
      return std::find(order.begin(), order.end(), g) - order.begin();
    };
    for (std::size_t a = 0; a < n; ++a)
      for (std::size_t b = 0; b < n; ++b)
        if (rank(npns[a]) < rank(npns[b]))
          add("npn.group.order[" + dname(npns[a]) + "," + dname(npns[b]) + "]", slots[static_cast<int>(a)] < slots[static_cast<int>(b)]);
  }
  // Per-slot extents: constants when every npn has one footprint, else chosen with the device.
  std::set<const Footprint*> fps;
  for (int i : npns) fps.insert(s_.devices[i].fp);
  auto ext = [&](const char* what, std::size_t k, Coord Rect::*field, const char* layer) {
    if (fps.size() == 1) return num(rel(npns.front(), layer).*field);
    z3::expr v = ctx_.int_const((std::string(what) + "_" + rn + "_" + std::to_string(k)).c_str());
    for (std::size_t j = 0; j < n; ++j)
      add(std::string(what) + "[" + dname(npns[j]) + "," + std::to_string(k) + "]",
          z3::implies(slots[static_cast<int>(j)] == static_cast<int>(k), v == num(rel(npns[j], layer).*field)));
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
  add("cell.left(pSD.b)[" + rn + " slot 0]", col_x(slot_col.front()) + bb_l.front() >= num(half_psd));
  add("cell.right(pSD.b)[" + rn + " slot " + std::to_string(n - 1) + "]",
      col_x(slot_col.back()) + bb_r.back() <= num(sw) * W_ - num(half_psd));
  for (std::size_t k = 0; k + 1 < n; ++k) {
    std::string pair = "[" + rn + " slot " + std::to_string(k) + "," + std::to_string(k + 1) + "]";
    z3::expr gap = num(sw) * (slot_col[k + 1] - slot_col[k]);
    add("npn.pitch(Act.b)" + pair, gap + ac_l[k + 1] - tr_r[k] >= num(r_.act_space) && gap + tr_l[k + 1] - ac_r[k] >= num(r_.act_space));
    // Neighbouring rings and implants merge or keep their spacing: no gap below Act.b, pSD.b.
    z3::expr ring_gap = gap + ac_l[k + 1] - ac_r[k], psd_gap = gap + bb_l[k + 1] - bb_r[k];
    add("npn.pitch(ring Act.b)" + pair, ring_gap <= 0 || ring_gap >= num(r_.act_space));
    add("npn.pitch(pSD.b)" + pair, psd_gap <= 0 || psd_gap >= num(r_.psd_space));
  }
  // The bound assumes the narrowest npn in every slot.
  Coord pitch = 0, left = 0, right = 0;
  for (int i : npns) {
    Rect tr = rel(i, "TRANS"), ac = rel(i, "Activ"), bb = rel(i, "pSD");
    Coord p = std::max(tr.x1 - ac.x0, ac.x1 - tr.x0) + r_.act_space;
    if (pitch == 0 || p < pitch) pitch = p;
    left = std::min(left, bb.x0);
    right = std::max(right, bb.x1);
  }
  Coord first = ceil_div((r_.psd_space + 1) / 2 - left - sw / 2, sw);
  Coord last = first + ceil_div(pitch, sw) * static_cast<Coord>(n - 1);
  lower_bound_ = std::max(lower_bound_, static_cast<int>(ceil_div(sw * last + sw / 2 + right + (r_.psd_space + 1) / 2, sw)));
}

// An instance's npns in both rows stay on its side of the next instance's: columns in
// schematic order of the instances across the rows too.
void Model::group_rules() {
  std::vector<std::string> order;
  auto group = [&](int i) {
    const std::string& nm = dname(i);
    auto slash = nm.find('/');
    return slash == std::string::npos ? std::string() : nm.substr(0, slash);
  };
  for (int row : {0, 1})
    for (int i : rows_[row])
      if (std::find(order.begin(), order.end(), group(i)) == order.end()) order.push_back(group(i));
  if (order.size() < 2) return;
  auto rank = [&](int i) { return std::find(order.begin(), order.end(), group(i)) - order.begin(); };
  for (int a : rows_[0])
    for (int b : rows_[1]) {
      if (rank(a) < rank(b)) add("npn.group.columns[" + dname(a) + "," + dname(b) + "]", col_[a] < col_[b]);
      if (rank(b) < rank(a)) add("npn.group.columns[" + dname(b) + "," + dname(a) + "]", col_[b] < col_[a]);
    }
}

// The rows' heights: inside the cell, the base bars above the bias line, the top row's
// rings Act.b from the bottom row's TRANS and the other way round. An empty row still
// bounds its channels (its bars' band stays clear).
void Model::npn_row_rules() {
  const Coord H = t_.height(), g = r_.grid;
  for (int row : {0, 1}) {
    const std::string rn = kRowName[row];
    add("row.grid[" + rn + "]", ky_[row] >= 0 && ky_[row] <= static_cast<int>(H / g));
    add("M1.b[bias line," + rn + " row base]", row_y(row) + num(b_bar_bottom_) >= num(bias_y1_ + r_.m1_space));
    // Inside the cell, pSD half its spacing from the top and bottom edges (pSD.b across the
    // abutment above and below, as the band devices keep it: SliceRules::edge_keep).
    for (int i : rows_[row]) {
      add("cell.bottom(pSD.b)[" + dname(i) + "]", row_y(row) + num(s_.devices[i].fp->bbox.y0) >= num(r_.edge_keep()));
      add("cell.top(pSD.b)[" + dname(i) + "]", row_y(row) + num(s_.devices[i].fp->bbox.y1) <= num(H - r_.edge_keep()));
    }
    if (rows_[row].empty()) add("row.inside[" + rn + "]", row_y(row) + num(c_bar_top_ + r_.m1_wide_space) <= num(H - t_.rail_half()));
  }
  if (!rows_[0].empty() && !rows_[1].empty()) {
    z3::expr pitch = row_y(0) - row_y(1);
    add("npn.rows(Act.b TRANS)", pitch >= num(row_pitch_));
    // The rows' rings and implants merge or keep their spacing, across the rows as along them:
    // overlapping in y (pitch up to `ov`), a top and a bottom npn overlap in x or keep the
    // spacing beside each other.
    const Coord sw = t_.site_width;
    for (auto [layer, space, rule] : {std::tuple<const char*, Coord, const char*>{"Activ", r_.act_space, "Act.b"}, {"pSD", r_.psd_space, "pSD.b"}}) {
      Coord ov = 0;
      for (int a : rows_[0])
        for (int b : rows_[1]) ov = std::max(ov, rel(b, layer).y1 - rel(a, layer).y0);
      add(std::string("npn.rows(") + rule + ")", pitch <= num(ov) || pitch >= num(ov + space));
      for (int a : rows_[0])
        for (int b : rows_[1]) {
          const Rect la = rel(a, layer), lb = rel(b, layer);
          z3::expr dx = num(sw) * (col_[b] - col_[a]);  // b's column right of a's
          z3::expr overlap = dx + num(lb.x0) <= num(la.x1) && num(la.x0) <= dx + num(lb.x1);
          z3::expr apart = dx + num(lb.x0 - la.x1) >= num(space) || num(la.x0 - lb.x1) - dx >= num(space);
          add(std::string("npn.rows.beside(") + rule + ")[" + dname(a) + "," + dname(b) + "]", z3::implies(pitch <= num(ov), overlap || apart));
        }
    }
  } else
    add("rows.order", row_y(0) - row_y(1) >= num(c_bar_top_ - b_bar_bottom_));
}

// An npn and a band device (a resistor, a tap) keep npnG2.d1/d2/e between TRANS and the
// device's poly, SalBlock and contacts, pSD.b and Act.b between their implants and actives:
// above or below each other, or beside (a tall resistor beside the bottom row, its poly body
// under the bias line).
void Model::band_clearance_rules() {
  struct Clearance { const char *npn_layer, *dev_layer; Coord rule; const char* name; };
  const Clearance rules[] = {{"TRANS", "GatPoly", r_.trans_poly, "npnG2.d1"},
                             {"TRANS", "SalBlock", r_.trans_sal, "npnG2.d2"},
                             {"TRANS", "Cont", r_.trans_cont, "npnG2.e"},
                             {"pSD", "pSD", r_.psd_space, "pSD.b"},
                             {"Activ", "Activ", r_.act_space, "Act.b"}};
  const Coord sw = t_.site_width;
  for (int row : {0, 1})
    for (int i : rows_[row])
      for (std::size_t j = 0; j < s_.devices.size(); ++j) {
        const PlacedDevice& d = s_.devices[j];
        if (d.row != Row::Upper && d.row != Row::Lower) continue;
        for (const Clearance& c : rules) {
          if (!d.fp->has_layer(c.dev_layer) || !s_.devices[i].fp->has_layer(c.npn_layer)) continue;
          const Rect a = rel(i, c.npn_layer);
          const Rect b = d.fp->layer_bbox(c.dev_layer).moved(-d.column_anchor_x, d.origin_y);
          // above or below, over the range the row's height can take
          if (ylo_[row] + a.y0 >= b.y1 + c.rule || yhi_[row] + a.y1 <= b.y0 - c.rule) continue;
          z3::expr apart_y = row_y(row) + num(a.y0) >= num(b.y1 + c.rule) || row_y(row) + num(a.y1) <= num(b.y0 - c.rule);
          int right = static_cast<int>(ceil_div(a.x1 + c.rule - b.x0, sw));  // device right of the npn by this many columns
          int left = static_cast<int>(ceil_div(b.x1 + c.rule - a.x0, sw));   // or left
          z3::expr apart_x = col_[j] - col_[i] >= right || col_[i] - col_[j] >= left;
          add(std::string(c.name) + "[" + dname(i) + "," + dname(static_cast<int>(j)) + "]", apart_y || apart_x);
        }
      }
}

// Where channel c's tracks may lie: U between the top row's collector bars and the GND rail
// (M1.b, M1.e), M between the rows' bars (M1.b), L between the VEE rail and the bottom row's
// base bars (M1.e, M1.b), either side of the bias line (M1.b).
z3::expr Model::in_channel_range(int c, const z3::expr& t) {
  const Coord half = t_.m1_wire / 2;
  z3::expr y = track_y(t);
  if (c == kU)
    return y - num(half + r_.m1_space) >= row_y(0) + num(c_bar_top_) && y + num(half + r_.m1_wide_space) <= num(t_.height() - t_.rail_half());
  if (c == kM)
    return y - num(half + r_.m1_space) >= row_y(1) + num(c_bar_top_) && y + num(half + r_.m1_space) <= row_y(0) + num(b_bar_bottom_);
  return y + num(half + r_.m1_space) <= row_y(1) + num(b_bar_bottom_) && y - num(half + r_.m1_wide_space) >= num(t_.rail_half()) &&
         (y - num(half + r_.m1_space) >= num(bias_y1_) || y + num(half + r_.m1_space) <= num(bias_y0_));
}

// Each net's track in each channel it uses lies in the channel; its span covers its
// stubs, feedthroughs and drop and ends at them; a net crossing a row does so on a
// feedthrough clear of that row's emitter strips; a line net drops to its line.
void Model::channel_rules() {
  const Coord tp = t_.track_pitch, half = t_.m1_wire / 2;
  auto first_track_above = [&](Coord y) { return static_cast<int>(ceil_div(y + half - tp / 2, tp)); };
  auto last_track_below = [&](Coord y) { Coord v = y - half - tp / 2; return static_cast<int>(v >= 0 ? v / tp : -ceil_div(-v, tp)); };
  bias_adjacent_ = {last_track_below(bias_y0_ - r_.m1_space), first_track_above(bias_y1_ + r_.m1_space)};
  if (verbose()) std::fprintf(stderr, "%s: bias neighbours %d %d\n", s_.name.c_str(), bias_adjacent_.first, bias_adjacent_.second);
  for (const std::string& n : s_.nets) {
    NetVars& v = nv_.at(n);
    for (int c = 0; c < kChannels; ++c) {
      std::string ch = channel_name(c);
      add("channel." + ch + ".range(M1.b,M1.e)[" + n + "]", z3::implies(v.in[c], in_channel_range(c, v.t[c])));
      add("span." + ch + ".order[" + n + "]", v.lo[c] <= v.hi[c]);
      // A span ends at the columns it serves (stubs, feedthroughs, drop), never beyond.
      z3::expr lo_at = ctx_.bool_val(false), hi_at = ctx_.bool_val(false);
      if (c != kL) { lo_at = lo_at || (v.cross[0] && v.lo[c] == v.feed[0]); hi_at = hi_at || (v.cross[0] && v.hi[c] == v.feed[0]); }
      if (c != kU) { lo_at = lo_at || (v.cross[1] && v.lo[c] == v.feed[1]); hi_at = hi_at || (v.cross[1] && v.hi[c] == v.feed[1]); }
      if (line_channel(v.line) == c) { lo_at = lo_at || v.lo[c] == v.drop; hi_at = hi_at || v.hi[c] == v.drop; }
      for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
        if (s_.stubs[k].net != n || s_.stubs[k].end != StubSpec::End::Track) continue;
        z3::expr u = uses(k, c);
        if (u.is_false()) continue;
        lo_at = lo_at || (u && v.lo[c] == stub_col(k));
        hi_at = hi_at || (u && v.hi[c] == stub_last(k));
      }
      add("span." + ch + ".ends[" + n + "]", z3::implies(v.in[c], lo_at && hi_at));
    }
    for (int f : {0, 1}) {
      const int a = f == 0 ? kU : kM, b = f == 0 ? kM : kL;
      const std::string fn = f == 0 ? "feedT" : "feedB";
      z3::expr ok = v.feed[f] >= 0 && v.feed[f] < W_ && v.lo[a] <= v.feed[f] && v.feed[f] <= v.hi[a] && v.lo[b] <= v.feed[f] &&
                    v.feed[f] <= v.hi[b];
      add(fn + ".span[" + n + "]", z3::implies(v.cross[f], ok));
      for (int i : rows_[f]) {
        Rect e2 = s_.devices[i].fp->terminal("E", "Metal2").second.moved(-s_.devices[i].column_anchor_x, 0);
        Coord clear = std::max(-e2.x0, e2.x1) + r_.m2_space + t_.m2_wire / 2;
        int cols = static_cast<int>(ceil_div(clear, t_.site_width));
        add(fn + ".clear(Mn.b)[" + n + "," + dname(i) + "]", z3::implies(v.cross[f], v.feed[f] - col_[i] >= cols || col_[i] - v.feed[f] >= cols));
      }
    }
    if (v.line == Line::None) continue;
    // The drop from the track to the rail or bias line: inside the span, long enough for Mn.d.
    const int lc = line_channel(v.line);
    add("drop.span[" + n + "]", v.drop >= 0 && v.drop < W_ && v.lo[lc] <= v.drop && v.drop <= v.hi[lc]);
    if (v.line == Line::Bias) {
      const Coord yb = t_.track_y(t_.bias_track), len = min_stub_length();
      add("drop.length(Mn.d)[" + n + "]", track_y(v.t[kL]) >= num(yb + len) || track_y(v.t[kL]) <= num(yb - len));
    }
  }
}

// A track's Metal1 segment keeps M1.e from the band devices' Metal1 it would meet (the
// heads of a load hanging into U, of a tall resistor beside the bottom row): over or under
// it, or beside it.
void Model::obstacle_rules() {
  const Coord half = t_.m1_wire / 2, space = r_.m1_wide_space, tp = t_.track_pitch;
  // The lowest and highest track centre each channel can reach (for leaving out what never meets).
  Coord ylo[kChannels], yhi[kChannels];
  ylo[kU] = ylo_[0] + c_bar_top_ + r_.m1_space + half;
  yhi[kU] = t_.height() - t_.rail_half() - space - half;
  ylo[kM] = ylo_[1] + c_bar_top_ + r_.m1_space + half;
  yhi[kM] = yhi_[0] + b_bar_bottom_ - r_.m1_space - half;
  ylo[kL] = t_.rail_half() + space + half;
  yhi[kL] = yhi_[1] + b_bar_bottom_ - r_.m1_space - half;
  for (const Piece& p : pieces_)
    for (int c = 0; c < kChannels; ++c) {
      if (yhi[c] + half + space <= p.box.y0 || ylo[c] - half - space >= p.box.y1) continue;
      // the tracks that meet it, by index
      const int t0 = static_cast<int>(ceil_div(p.box.y0 - space - half - tp / 2 + 1, tp));
      const int t1 = static_cast<int>((p.box.y1 + space + half - tp / 2 - 1) >= 0 ? (p.box.y1 + space + half - tp / 2 - 1) / tp : -1);
      if (t1 < t0) continue;
      for (const std::string& n : s_.nets) {
        if (n == p.net) continue;  // its own net's segment may run over it
        NetVars& v = nv_.at(n);
        z3::expr meets = v.t[c] >= t0 && v.t[c] <= t1;
        z3::expr left = col_x(v.hi[c]) + num(seg_ext_ + space) <= col_x(col_[p.device]) + num(p.box.x0);
        z3::expr right = col_x(v.lo[c]) - num(seg_ext_ + space) >= col_x(col_[p.device]) + num(p.box.x1);
        add(std::string("channel.") + channel_name(c) + ".clear(M1.e)[" + n + "," + p.name + "]",
            z3::implies(v.seg[c] && meets, left || right));
      }
    }
}

z3::expr Model::terminal_y(std::size_t k, bool up) {
  const StubSpec& st = s_.stubs[k];
  const PlacedDevice& d = s_.devices[st.device];
  const bool npn = is_npn_row(d.row);
  if (st.via_at_device) {
    Rect b = d.fp->terminal(st.terminal, "Metal1").second;
    Coord cy = (b.y0 + b.y1) / 2;
    return npn ? row_y(row_of(st.device)) + num(cy) : num(d.origin_y + cy);
  }
  Rect b = d.fp->terminal(st.terminal, "Metal2").second;  // npn emitter strip edge
  return row_y(row_of(st.device)) + num(up ? b.y1 : b.y0);
}

Coord Model::min_stub_length() const {
  // Mn.d: a stub with a via pad at each end must reach the minimum Metal2 area.
  Coord len = static_cast<Coord>(r_.m2_area_nm2 / static_cast<double>(t_.m2_wire)) + 1;
  return len - 2 * (r_.via1_size / 2 + r_.m2_via_encl);
}

// Stubs run from their terminal to their net's track in the channel they use, each long
// enough for Mn.d. (A signal pin's length is the drawing's: a pin net none of whose stubs is
// long enough has one drawn on past its track, slice_layout.cpp.)
void Model::stub_rules() {
  const Coord len_min = min_stub_length();
  for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
    const StubSpec& st = s_.stubs[k];
    if (st.end != StubSpec::End::Track) continue;  // rails and the bias line are fixed
    const PlacedDevice& d = s_.devices[st.device];
    std::string nm = "[" + sname(st) + "]";
    NetVars& v = nv_.at(st.net);
    z3::expr col = stub_col(k), last = stub_last(k);
    const int cu = s_.channel(st, true), cd = s_.channel(st, false);
    std::vector<int> chans = {cu};
    if (cd != cu) chans.push_back(cd);
    for (int c : chans) {
      z3::expr u = uses(k, c);
      if (u.is_false()) continue;
      add(std::string("span.") + channel_name(c) + nm + (cu != cd ? (c == cu ? "^" : "v") : ""),
          z3::implies(u, v.lo[c] <= col && last <= v.hi[c]));
    }
    // An emitter onto its degeneration resistor: the same columns, one Metal2 bar.
    if (st.with >= 0) add("stub.with" + nm, up_[k] == up_[st.with] && col == stub_col(st.with));
    // Length from the terminal towards the track, long enough for Mn.d.
    if (is_npn_row(d.row)) {
      z3::expr len_up = track_y(v.t[cu]) - terminal_y(k, true);
      z3::expr len_dn = terminal_y(k, false) - track_y(v.t[cd]);
      z3::expr ok = st.side == Side::Up ? len_up >= num(len_min) : st.side == Side::Down ? len_dn >= num(len_min)
                                                                                          : z3::ite(up_[k], len_up, len_dn) >= num(len_min);
      add("stub.length(Mn.d)" + nm, ok);
    } else {  // a band device's head: towards its track either way
      z3::expr y0 = terminal_y(k, true), y = track_y(v.t[cu]);
      z3::expr above = y - y0 >= num(len_min), below = y0 - y >= num(len_min);
      add("stub.length(Mn.d)" + nm, above || below);
    }
  }
}

// Metal2 verticals of different nets in one zone (a channel and the halves of the rows beside
// it) never share a column: at 0.48 um pitch their via pads keep Mn.b.
void Model::zone_column_rules() {
  struct Item { std::string name, net; z3::expr col, active; };
  std::vector<Item> zone[kChannels];
  for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
    const StubSpec& st = s_.stubs[k];
    for (int c = 0; c < kChannels; ++c) {
      z3::expr u = uses(k, c);
      if (u.is_false()) continue;
      for (int j = 0; j < st.width; ++j)  // a wide stub holds each of its columns
        zone[c].push_back({sname(st) + (j ? "#" + std::to_string(j) : ""), st.net, j ? stub_col(k) + j : stub_col(k), u});
    }
  }
  for (const std::string& n : s_.nets) {
    const NetVars& v = nv_.at(n);
    zone[kU].push_back({"feedT:" + n, n, v.feed[0], v.cross[0]});
    zone[kM].push_back({"feedT:" + n, n, v.feed[0], v.cross[0]});
    zone[kM].push_back({"feedB:" + n, n, v.feed[1], v.cross[1]});
    zone[kL].push_back({"feedB:" + n, n, v.feed[1], v.cross[1]});
    if (v.line != Line::None) zone[line_channel(v.line)].push_back({"drop:" + n, n, v.drop, ctx_.bool_val(true)});
  }
  for (int c = 0; c < kChannels; ++c) {
    const std::vector<Item>& items = zone[c];
    for (std::size_t a = 0; a < items.size(); ++a)
      for (std::size_t b = a + 1; b < items.size(); ++b) {
        if (items[a].net == items[b].net) continue;
        z3::expr both = (items[a].active && items[b].active).simplify();
        if (both.is_false()) continue;
        add(std::string("zone.") + channel_name(c) + ".column(Mn.b)[" + items[a].name + "," + items[b].name + "]",
            z3::implies(both, items[a].col != items[b].col));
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
      for (int c = 0; c < kChannels; ++c) {
        z3::expr both = (u.seg[c] && w.seg[c]).simplify();
        if (both.is_false()) continue;
        add(std::string("track.") + channel_name(c) + "(M1.b)" + pair,
            z3::implies(both && u.t[c] == w.t[c], u.hi[c] + 2 <= w.lo[c] || w.hi[c] + 2 <= u.lo[c]));
      }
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
  // The descent's weights (see kLoadedWeight): feedback pairs, loaded, switching, quiet.
  std::set<std::pair<std::string, std::string>> drives;  // (base net, collector net) of each npn
  for (const auto& d : s_.devices)
    if (d.dev->model == "npn13G2") drives.insert({d.dev->net("B"), d.dev->net("C")});
  std::map<std::string, std::vector<const Device*>> on_net;
  for (const auto& d : s_.devices)
    for (const auto& [term, net] : d.dev->nets) on_net[net].push_back(d.dev);
  std::set<std::string> tail_nodes;  // a tail's collector (base on the bias line)
  for (const auto& d : s_.devices)
    if (d.dev->model == "npn13G2" && d.dev->net("B") == t_.bias_net) tail_nodes.insert(d.dev->net("C"));
  auto degenerated = [&](const std::string& n) {  // an npn emitter and a resistor to VEE, nothing else
    const auto& ds = on_net[n];
    if (ds.size() != 2) return false;
    const Device *q = ds[0]->model == "npn13G2" ? ds[0] : ds[1], *res = q == ds[0] ? ds[1] : ds[0];
    return q->model == "npn13G2" && q->net("E") == n && (res->model == "rppd" || res->model == "rsil") &&
           (res->net("P") == "VEE" || res->net("M") == "VEE");
  };
  for (const std::string& n : s_.nets) {
    int w = kQuietWeight;
    if (std::find(fast.begin(), fast.end(), n) != fast.end()) w = kSwitchingWeight;
    if (degenerated(n) || tail_nodes.count(n)) w = kCurrentWeight;
    if (loaded_.count(n)) {
      w = kLoadedWeight;
      for (const auto& [b, c] : drives)
        if (b == n && c != n && loaded_.count(c) && drives.count({c, n})) w = kFeedbackWeight;
    }
    weight_[n] = w;
  }
  for (std::size_t i = 0; i < fast.size(); ++i)
    for (std::size_t j = i + 1; j < fast.size(); ++j) {
      const NetVars &a = nv_.at(fast[i]), &b = nv_.at(fast[j]);
      std::string nm = "[" + fast[i] + "," + fast[j] + "]";
      for (int c = 0; c < kChannels; ++c) {
        z3::expr both = (a.seg[c] && b.seg[c]).simplify();
        if (both.is_false()) continue;
        add(std::string("coupling.") + channel_name(c) + "(neighbour track)" + nm,
            z3::implies(both && (a.t[c] - b.t[c] == 1 || b.t[c] - a.t[c] == 1), a.hi[c] < b.lo[c] || b.hi[c] < a.lo[c]));
      }
    }
  for (const std::string& n : fast) {
    const NetVars& v = nv_.at(n);
    if (v.seg[kL].is_false()) continue;
    add("coupling.bias(neighbour track)[" + n + "]",
        z3::implies(v.seg[kL], v.t[kL] != bias_adjacent_.first && v.t[kL] != bias_adjacent_.second));
  }
}

Solution Model::read(const z3::model& m) {
  auto iv = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int(); };
  auto bv = [&](const z3::expr& e) { return m.eval(e, true).is_true(); };
  Solution sol;
  sol.sites = iv(W_);
  for (int row : {0, 1}) sol.row_y[row] = static_cast<Coord>(iv(ky_[row])) * r_.grid;
  for (const auto& c : col_) sol.column.push_back(iv(c));
  for (const auto& u : up_) sol.stub_up.push_back(bv(u));
  for (std::size_t k = 0; k < s_.stubs.size(); ++k) sol.stub_col.push_back(iv(stub_col(k)));
  for (const std::string& n : s_.nets) {
    NetVars& v = nv_.at(n);
    for (int c = 0; c < kChannels; ++c)
      if (bv(v.in[c])) {
        sol.track[c][n] = iv(v.t[c]);
        sol.span[c][n] = {iv(v.lo[c]), iv(v.hi[c])};
        sol.seg[c][n] = bv(v.seg[c]);
      }
    for (int f : {0, 1})
      if (bv(v.cross[f])) sol.feed[f][n] = iv(v.feed[f]);
    if (v.line != Line::None) sol.drop[n] = iv(v.drop);
  }
  if (verbose()) {
    std::fprintf(stderr, "%s: rows at y %s (top) and %s (bottom) um\n", s_.name.c_str(), nm_to_um(sol.row_y[0]).c_str(),
                 nm_to_um(sol.row_y[1]).c_str());
    for (const std::string& n : s_.nets) {
      std::string line = n + ":";
      for (int c = 0; c < kChannels; ++c)
        if (sol.track[c].count(n))
          line += std::string(" ") + channel_name(c) + " t" + std::to_string(sol.track[c][n]) + " [" + std::to_string(sol.span[c][n].first) +
                  "," + std::to_string(sol.span[c][n].second) + "]" + (sol.seg[c][n] ? "" : " noseg");
      for (int f : {0, 1})
        if (sol.feed[f].count(n)) line += std::string(f ? " feedB " : " feedT ") + std::to_string(sol.feed[f][n]);
      std::fprintf(stderr, "  %s\n", line.c_str());
    }
  }
  return sol;
}

SolveResult Model::solve(const SolveOptions& opt) {
  const std::clock_t c0 = std::clock();
  z3::set_param("smt.random_seed", static_cast<int>(opt.seed));
  z3::set_param("sat.random_seed", static_cast<int>(opt.seed));
  SolveResult res;
  z3::solver sv(ctx_);
  {
    // z3's older simplex arithmetic (arith.solver 2) finds the rows' placements several times
    // faster than its default here (ecl_tsdff's first model: 1.5 s instead of 11 s).
    z3::params ap(ctx_);
    ap.set("arith.solver", 2u);
    sv.set(ap);
  }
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
    if (opt.fixed_rlimit == 0) throw Error("a fixed width's resource limit must be above 0 (z3 reads 0 as none)");
    z3::params fixed_budget(ctx_);
    fixed_budget.set("rlimit", opt.fixed_rlimit);
    sv.set(fixed_budget);
    z3::check_result fixed = sv.check();
    // unknown is no proof: it must not be reported as UNSAT with a core
    if (fixed == z3::unknown)
      throw Error(s_.name + ": z3 gave no answer at " + std::to_string(sites) + " sites within its resource limit of " +
                  std::to_string(opt.fixed_rlimit) + " z3 units (" + sv.reason_unknown() + ")");
    if (fixed == z3::unsat) {
      for (const auto& c : sv.unsat_core()) {
        std::string name = c.to_string();
        if (name.size() > 1 && name.front() == '|') name = name.substr(1, name.size() - 2);
        res.core.push_back(name);
      }
      std::sort(res.core.begin(), res.core.end());
      res.seconds = cpu_since(c0);
      return res;
    }
  } else {
    // The narrowest width: up from the slot chains' bound, one site at a time, each a plain
    // satisfiability check (cheaper than an optimising search over all widths).
    // Each probe has a fixed resource budget; a probe that runs out counts as "not
    // found" and the search moves on, so the width is then not proven minimal (said so).
    z3::params probe(ctx_);
    probe.set("rlimit", kProbeRlimit);
    sv.set(probe);
    int gave_up = 0;
    for (sites = lower_bound_; sites <= lower_bound_ + kMaxExtraSites; ++sites) {
      sv.push();
      sv.add(W_ == sites);
      z3::check_result r = sv.check();
      if (r == z3::sat) break;
      if (r == z3::unknown) {
        res.proven_minimal = false;
        ++gave_up;
      }
      sv.pop();
      if (verbose()) std::fprintf(stderr, "%s: %d sites %s at %.2f s\n", s_.name.c_str(), sites, r == z3::unsat ? "UNSAT" : "not found", cpu_since(c0));
    }
    if (sites > lower_bound_ + kMaxExtraSites)  // a probe that gave up refuted nothing: said so
      throw Error(s_.name + ": no slice up to " + std::to_string(sites - 1) + " sites " +
                  (gave_up ? "found; " + std::to_string(gave_up) + " of those widths were left unanswered at their" +
                                 " resource limit of " + std::to_string(kProbeRlimit) + " z3 units"
                           : "satisfies the template"));
  }
  if (verbose()) {
    std::fprintf(stderr, "%s: width %d sites after %.2f s CPU; weights", s_.name.c_str(), sites, cpu_since(c0));
    for (const auto& [n, w] : weight_) std::fprintf(stderr, " %s:%d", n.c_str(), w);
    std::fprintf(stderr, "\n");
  }
  z3::model best = sv.get_model();
  // Then shorter channel segments at that width: descend on the weighted total span (each net's
  // span times its weight, kLoadedWeight and the others), a bounded number of steps, each with a fixed resource budget, so the
  // result is the same on every machine.
  z3::expr wire = ctx_.int_val(0);
  for (const std::string& n : s_.nets) {
    NetVars& v = nv_.at(n);
    z3::expr len = ctx_.int_val(0);
    for (int c = 0; c < kChannels; ++c) len = len + z3::ite(v.in[c], v.hi[c] - v.lo[c], ctx_.int_val(0));
    wire = wire + ctx_.int_val(weight_.at(n)) * len;
  }
  z3::params budget(ctx_);
  budget.set("rlimit", kStepRlimit);
  sv.set(budget);
  // Each step asks for a cut of `cut` weighted columns (an eighth of the wire at first); a
  // refused cut (proven impossible or out of its step budget) is halved. A descent stops at a
  // refused one-column cut, after kRefusedSteps refusals, after kWireSteps steps, or when the
  // solve has spent its resource units (work, not time: the same on every machine).
  auto rlimit_count = [&]() {
    z3::stats st = sv.statistics();
    for (unsigned i = 0; i < st.size(); ++i)
      if (st.key(i) == "rlimit count") return st.is_uint(i) ? static_cast<double>(st.uint_value(i)) : st.double_value(i);
    return 0.0;
  };
  const double spent0 = rlimit_count();
  auto spent = [&]() { return rlimit_count() - spent0; };
  int wbest = best.eval(wire, true).get_numeral_int();
  // One descent with the variables `fixed` held at the best model's values (a neighbourhood
  // of it), until `until` units are spent in all; whether it found a shorter wire.
  auto descend = [&](const std::vector<z3::expr>& fixed, double until, int refusals, const std::string& what) {
    bool better = false;
    sv.push();
    for (const z3::expr& e : fixed) sv.add(e == best.eval(e, true));
    int cut = std::max(1, wbest / (fixed.empty() ? 8 : 16)), refused = 0;
    for (int step = 0; step < kWireSteps && spent() < until; ++step) {
      sv.push();
      sv.add(wire <= wbest - cut);
      z3::check_result r = sv.check();
      if (verbose())
        std::fprintf(stderr, "  %s step %d: wire <= %d %s at %.2f s, %.0fM\n", what.c_str(), step, wbest - cut,
                     r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown", cpu_since(c0), spent() / 1e6);
      if (r == z3::sat) {
        best = sv.get_model();
        wbest = best.eval(wire, true).get_numeral_int();
        sv.pop();
        sv.add(wire <= wbest);
        better = true;
        continue;
      }
      sv.pop();
      if (r == z3::unsat) sv.add(wire > wbest - cut);  // within this neighbourhood
      if (cut == 1 || ++refused >= refusals) break;
      cut /= 2;
    }
    sv.pop();
    if (better) sv.add(wire <= wbest);
    return better;
  };
  // First over the whole model; then by neighbourhoods, the rest held: each instance of a
  // flattened cell (its devices' columns free), or each row with its band for a flat one,
  // then the routing alone (every column held), in rounds until one finds nothing shorter.
  descend({}, kGlobalRlimit, kRefusedSteps, "all");
  std::vector<std::pair<std::string, std::vector<int>>> hoods;  // name, devices whose columns are free
  {
    std::map<std::string, std::vector<int>> groups;
    for (std::size_t i = 0; i < s_.devices.size(); ++i) {
      const std::string& nm = dname(static_cast<int>(i));
      auto slash = nm.find('/');
      groups[slash == std::string::npos ? std::string() : nm.substr(0, slash)].push_back(static_cast<int>(i));
    }
    if (groups.size() > 1) {
      for (const auto& [g, devs] : groups) hoods.push_back({g.empty() ? "top level" : g, devs});
    } else {
      std::vector<int> upper, lower;
      for (std::size_t i = 0; i < s_.devices.size(); ++i) {
        const Row row = s_.devices[i].row;
        (row == Row::Top || row == Row::Upper ? upper : lower).push_back(static_cast<int>(i));
      }
      hoods.push_back({"top row", upper});
      hoods.push_back({"bottom row", lower});
    }
    hoods.push_back({"routing", {}});
  }
  for (bool again = true; again && spent() < kDescentRlimit;) {
    again = false;
    for (const auto& [name, free] : hoods) {
      if (spent() >= kDescentRlimit) break;
      std::vector<z3::expr> fixed;
      for (std::size_t i = 0; i < s_.devices.size(); ++i)
        if (std::find(free.begin(), free.end(), static_cast<int>(i)) == free.end()) fixed.push_back(col_[i]);
      again = descend(fixed, std::min(kDescentRlimit, spent() + kHoodRlimit), kHoodRefusals, name) || again;
    }
  }
  if (verbose()) std::fprintf(stderr, "%s: wire %d, done after %.2f s CPU\n", s_.name.c_str(), best.eval(wire, true).get_numeral_int(), cpu_since(c0));
  res.sat = true;
  res.sol = read(best);
  res.seconds = cpu_since(c0);
  return res;
}

}  // namespace

SolveResult solve_slice(const Slice& s, const SliceTemplate& t, const SliceRules& r, const SolveOptions& opt) {
  Model m(s, t, r);
  return m.solve(opt);
}

}  // namespace urchin
