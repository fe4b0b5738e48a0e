// The SMT model of a slice: device columns, emitter stub sides, channel tracks, spans and
// feedthroughs, one function per rule family. Every constraint carries a name so that an
// infeasible width reports the rules that forbid it.
#include <z3++.h>

#include <chrono>
#include <set>

#include "urchin/error.h"
#include "urchin/slice.h"

namespace urchin {
namespace {

constexpr int kWireSteps = 40;

Coord ceil_div(Coord a, Coord b) { return a >= 0 ? (a + b - 1) / b : -((-a) / b); }

class Model {
 public:
  Model(const Slice& s, const SliceTemplate& t, const SliceRules& r)
      : s_(s), t_(t), r_(r), W_(ctx_.int_const("sites")), kn_(ctx_.int_const("npn_row")) {
    make_variables();
    placement_rules();
    npn_row_rules();
    channel_rules();
    stub_rules();
    zone_column_rules();
    track_spacing_rules();
  }

  SolveResult solve(const SolveOptions& opt);

 private:
  struct NetVars {
    z3::expr t_up, t_dn, lo_up, hi_up, lo_dn, hi_dn, feed, in_up, in_dn, both, seg_up, seg_dn;
  };

  void add(const std::string& name, const z3::expr& e) { cons_.emplace_back(name, e); }
  z3::expr num(Coord v) { return ctx_.int_val(static_cast<int64_t>(v)); }
  z3::expr col_x(const z3::expr& c) { return num(t_.site_width) * c + num(t_.site_width / 2); }
  z3::expr track_y(const z3::expr& k) { return num(t_.track_pitch) * k + num(t_.track_pitch / 2); }
  z3::expr npn_y() { return num(t_.track_pitch / 2) * kn_; }
  const Footprint& npn_fp() const;
  std::string dname(int i) const { return s_.devices[i].dev->name; }
  std::string sname(const StubSpec& st) const { return dname(st.device) + "." + st.terminal; }
  z3::expr stub_col(std::size_t k) {
    const StubSpec& st = s_.stubs[k];
    return z3::ite(up_[k], col_[st.device] + st.column_offset_up, col_[st.device] + st.column_offset_down);
  }
  z3::expr terminal_y(std::size_t k, bool up);
  Coord min_stub_length(const std::string& net) const;

  void make_variables();
  void placement_rules();
  void npn_row_rules();
  void channel_rules();
  void stub_rules();
  void zone_column_rules();
  void track_spacing_rules();
  Solution read(const z3::model& m);

  const Slice& s_;
  const SliceTemplate& t_;
  const SliceRules& r_;
  z3::context ctx_;
  z3::expr W_, kn_;
  std::vector<z3::expr> col_, up_;
  std::map<std::string, NetVars> nv_;
  std::vector<std::pair<std::string, z3::expr>> cons_;
  Coord upper_m1_bottom_ = 0;  // lowest Metal1 of the GND-side row
  Coord lower_m1_top_ = 0;     // highest Metal1 of the VEE-side row
};

const Footprint& Model::npn_fp() const {
  for (const auto& d : s_.devices)
    if (d.row == Row::Npn) return *d.fp;
  throw Error(s_.name + ": the slice has no npn13G2");
}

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
    z3::expr in_up = ctx_.bool_val(false), in_dn = ctx_.bool_val(false);
    z3::expr cnt_up = ctx_.int_val(0), cnt_dn = ctx_.int_val(0);
    for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
      if (s_.stubs[k].net != n || s_.stubs[k].end != StubSpec::End::Track) continue;
      in_up = in_up || up_[k];
      in_dn = in_dn || !up_[k];
      cnt_up = cnt_up + z3::ite(up_[k], ctx_.int_val(1), ctx_.int_val(0));
      cnt_dn = cnt_dn + z3::ite(up_[k], ctx_.int_val(0), ctx_.int_val(1));
    }
    z3::expr both = in_up && in_dn;
    z3::expr one = z3::ite(both, ctx_.int_val(1), ctx_.int_val(0));
    nv_.emplace(n, NetVars{v("track_up"), v("track_dn"), v("lo_up"), v("hi_up"), v("lo_dn"), v("hi_dn"),
                           v("feed"), in_up, in_dn, both, cnt_up + one >= 2, cnt_dn + one >= 2});
  }
  // Row extents that the channels must clear.
  upper_m1_bottom_ = t_.height();
  lower_m1_top_ = 0;
  for (const auto& d : s_.devices) {
    if (d.row == Row::Npn) continue;
    Rect m1 = d.fp->layer_bbox("Metal1").moved(0, d.origin_y);
    if (d.row == Row::Upper) upper_m1_bottom_ = std::min(upper_m1_bottom_, m1.y0);
    if (d.row == Row::Lower) lower_m1_top_ = std::max(lower_m1_top_, m1.y1);
  }
}

// Devices inside the cell, npn13G2 at the shared-substrate-ring pitch, row devices apart.
void Model::placement_rules() {
  add("cell.width>0", W_ > 0);
  const Coord sw = t_.site_width;
  for (std::size_t i = 0; i < s_.devices.size(); ++i) {
    const PlacedDevice& d = s_.devices[i];
    if (d.row == Row::Npn) continue;  // the npn slots carry their own bounds
    Coord left = d.fp->bbox.x0 - d.column_anchor_x, right = d.fp->bbox.x1 - d.column_anchor_x;
    add("cell.left[" + dname(i) + "]", col_x(col_[i]) + num(left) >= 0);
    add("cell.right[" + dname(i) + "]", col_x(col_[i]) + num(right) <= num(sw) * W_);
  }
  const Footprint& npn = npn_fp();
  Rect trans = npn.layer_bbox("TRANS"), act = npn.layer_bbox("Activ");
  // Rings of neighbouring npn13G2 may merge, but a ring must stay Act.b clear of the
  // other device's TRANS (its collector/base region): pitch = TRANS half + ring half + Act.b.
  Coord pitch = std::max(trans.x1 - act.x0, act.x1 - trans.x0) + r_.act_space;
  int npn_cols = static_cast<int>(ceil_div(pitch, sw));
  // The npn row as ordered slots, each npn in one slot: the slot chain alone bounds the
  // width, so an infeasible width is refuted without trying device permutations.
  std::vector<int> npns;
  for (std::size_t i = 0; i < s_.devices.size(); ++i)
    if (s_.devices[i].row == Row::Npn) npns.push_back(static_cast<int>(i));
  std::vector<z3::expr> slot_col;
  for (std::size_t k = 0; k < npns.size(); ++k) slot_col.push_back(ctx_.int_const(("slot_" + std::to_string(k)).c_str()));
  Coord left = npn.bbox.x0, right = npn.bbox.x1;
  add("cell.left[slot 0]", col_x(slot_col.front()) + num(left) >= 0);
  add("cell.right[slot " + std::to_string(npns.size() - 1) + "]", col_x(slot_col.back()) + num(right) <= num(sw) * W_);
  for (std::size_t k = 0; k + 1 < npns.size(); ++k)
    add("npn.pitch(Act.b)[slot " + std::to_string(k) + "," + std::to_string(k + 1) + "]",
        slot_col[k + 1] - slot_col[k] >= npn_cols);
  z3::expr_vector slots(ctx_);
  for (int i : npns) {
    z3::expr sl = ctx_.int_const(("slot_of_" + dname(i)).c_str());
    slots.push_back(sl);
    add("npn.slot.range[" + dname(i) + "]", sl >= 0 && sl < static_cast<int>(npns.size()));
    for (std::size_t k = 0; k < npns.size(); ++k)
      add("npn.slot[" + dname(i) + "," + std::to_string(k) + "]", z3::implies(sl == static_cast<int>(k), col_[i] == slot_col[k]));
  }
  add("npn.slot.distinct", z3::distinct(slots));
  // Tap pitch: a slice with its own ptap1 keeps every npn13G2 within the template's reach
  // of one (a slice without taps relies on tap cells beside it).
  std::vector<int> taps;
  for (std::size_t j = 0; j < s_.devices.size(); ++j)
    if (s_.devices[j].dev->model == "ptap1") taps.push_back(static_cast<int>(j));
  if (!taps.empty())
    for (int i : npns) {
      z3::expr near = ctx_.bool_val(false);
      for (int j : taps)
        near = near || (col_[i] - col_[j] <= t_.tap_pitch_sites && col_[j] - col_[i] <= t_.tap_pitch_sites);
      add("tap.pitch[" + dname(i) + "]", near);
    }
  for (std::size_t i = 0; i < s_.devices.size(); ++i)
    for (std::size_t j = i + 1; j < s_.devices.size(); ++j) {
      const PlacedDevice &a = s_.devices[i], &b = s_.devices[j];
      if (a.row != b.row || a.row == Row::Npn) continue;
      std::string pair = "[" + dname(i) + "," + dname(j) + "]";
      // Resistor/tap rows: footprints Sal.b apart (SalBlock is the widest layer of rppd).
      auto gap_cols = [&](const PlacedDevice& l, const PlacedDevice& rr) {
        Coord need = (l.fp->bbox.x1 - l.column_anchor_x) - (rr.fp->bbox.x0 - rr.column_anchor_x) + r_.salblock_space;
        return static_cast<int>(ceil_div(need, sw));
      };
      add("row.space(Sal.b)" + pair, col_[j] - col_[i] >= gap_cols(a, b) || col_[i] - col_[j] >= gap_cols(b, a));
    }
}

// The npn row sits between the rows: TRANS keeps npnG2.d1/d2/e from their poly,
// SalBlock and contacts; its pSD and substrate ring keep pSD.b and Act.b from theirs.
void Model::npn_row_rules() {
  const Footprint& npn = npn_fp();
  struct Clearance { const char *npn_layer, *row_layer; Coord rule; const char* name; };
  const Clearance rules[] = {{"TRANS", "GatPoly", r_.trans_poly, "npnG2.d1"},
                             {"TRANS", "SalBlock", r_.trans_sal, "npnG2.d2"},
                             {"TRANS", "Cont", r_.trans_cont, "npnG2.e"},
                             {"pSD", "pSD", r_.psd_space, "pSD.b"},
                             {"Activ", "Activ", r_.act_space, "Act.b"}};
  for (const Clearance& c : rules) {
    Rect own = npn.layer_bbox(c.npn_layer);
    for (const auto& d : s_.devices) {
      if (d.row == Row::Npn || !d.fp->has_layer(c.row_layer)) continue;
      Rect b = d.fp->layer_bbox(c.row_layer).moved(0, d.origin_y);
      std::string name = std::string(c.name) + "[npn row," + d.dev->name + "]";
      if (d.row == Row::Lower) add(name, npn_y() + num(own.y0) >= num(b.y1 + c.rule));
      if (d.row == Row::Upper) add(name, npn_y() + num(own.y1) <= num(b.y0 - c.rule));
    }
  }
  add("cell.bottom[npn]", npn_y() + num(npn.bbox.y0) >= 0);
  add("cell.top[npn]", npn_y() + num(npn.bbox.y1) <= num(t_.height()));
  Coord bias_top = t_.track_y(t_.bias_track) + t_.bias_width / 2;
  Coord b_bar = npn.terminal("B", "Metal1").second.y0;
  add("M1.b.bias-base", npn_y() + num(b_bar) >= num(bias_top + r_.m1_space));
  if (t_.track_y(t_.bias_track) - t_.bias_width / 2 - r_.m1_space < lower_m1_top_)
    throw Error(s_.name + ": a VEE-row device reaches the bias line (M1.b): lower the resistor or raise bias_track");
}

// Each net's track in each channel lies between the channel's Metal1 neighbours (M1.b).
void Model::channel_rules() {
  const Footprint& npn = npn_fp();
  Coord c_bar = npn.terminal("C", "Metal1").second.y1;
  Coord b_bar = npn.terminal("B", "Metal1").second.y0;
  Coord half = t_.m1_wire / 2;
  Coord bias_top = t_.track_y(t_.bias_track) + t_.bias_width / 2;
  for (const std::string& n : s_.nets) {
    NetVars& v = nv_.at(n);
    add("channel.up.low(M1.b)[" + n + "]", z3::implies(v.in_up, track_y(v.t_up) - num(half + r_.m1_space) >= npn_y() + num(c_bar)));
    add("channel.up.high(M1.b)[" + n + "]", z3::implies(v.in_up, track_y(v.t_up) + num(half + r_.m1_space) <= num(upper_m1_bottom_)));
    add("channel.dn.low(M1.b)[" + n + "]", z3::implies(v.in_dn, track_y(v.t_dn) - num(half + r_.m1_space) >= num(bias_top)));
    add("channel.dn.high(M1.b)[" + n + "]", z3::implies(v.in_dn, track_y(v.t_dn) + num(half + r_.m1_space) <= npn_y() + num(b_bar)));
    add("span.order[" + n + "]", v.lo_up <= v.hi_up && v.lo_dn <= v.hi_dn);
    // A net on both channels crosses the npn row on a feedthrough column clear of every
    // emitter strip (Mn.b), within both spans.
    z3::expr feed_ok = v.feed >= 0 && v.feed < W_ && v.lo_up <= v.feed && v.feed <= v.hi_up &&
                       v.lo_dn <= v.feed && v.feed <= v.hi_dn;
    add("feed.span[" + n + "]", z3::implies(v.both, feed_ok));
    const Footprint& fp = npn_fp();
    Rect e2 = fp.terminal("E", "Metal2").second;
    Coord clear = std::max(-e2.x0, e2.x1) + r_.m2_space + t_.m2_wire / 2;
    int clear_cols = static_cast<int>(ceil_div(clear, t_.site_width));
    for (std::size_t i = 0; i < s_.devices.size(); ++i)
      if (s_.devices[i].row == Row::Npn)
        add("feed.clear(Mn.b)[" + n + "," + dname(i) + "]",
            z3::implies(v.both, v.feed - col_[i] >= clear_cols || col_[i] - v.feed >= clear_cols));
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
  if (s_.netlist->has_port(net)) return t_.pin_min_length();  // enough Metal3 crossings for access
  // Mn.d: a stub with a via pad at each end must reach the minimum Metal2 area.
  Coord len = static_cast<Coord>(r_.m2_area_nm2 / static_cast<double>(t_.m2_wire)) + 1;
  return len - 2 * (r_.via1_size / 2 + r_.m2_via_encl);
}

// Stubs run from their terminal to their net's track in the channel they use.
void Model::stub_rules() {
  for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
    const StubSpec& st = s_.stubs[k];
    const PlacedDevice& d = s_.devices[st.device];
    std::string nm = "[" + sname(st) + "]";
    if (st.end != StubSpec::End::Track) continue;  // rails and the bias line are fixed
    NetVars& v = nv_.at(st.net);
    Coord len = min_stub_length(st.net);
    z3::expr col = stub_col(k);
    add("span.up" + nm, z3::implies(up_[k], v.lo_up <= col && col <= v.hi_up));
    add("span.dn" + nm, z3::implies(!up_[k], v.lo_dn <= col && col <= v.hi_dn));
    if (d.row == Row::Npn) {
      add("stub.length.up(Mn.d)" + nm, z3::implies(up_[k], track_y(v.t_up) >= terminal_y(k, true) + num(len)));
      add("stub.length.dn(Mn.d)" + nm, z3::implies(!up_[k], track_y(v.t_dn) <= terminal_y(k, false) - num(len)));
    } else if (d.row == Row::Upper) {
      add("stub.length(Mn.d)" + nm, track_y(v.t_up) <= terminal_y(k, true) - num(len));
    } else {
      add("stub.length(Mn.d)" + nm, track_y(v.t_dn) >= terminal_y(k, false) + num(len));
    }
  }
}

// Metal2 verticals of different nets in one zone (channel plus the row beyond it) never
// share a column: at 0.48 um pitch their via pads keep Mn.b.
void Model::zone_column_rules() {
  struct Item { std::string name, net; z3::expr col, active; };
  for (bool upper : {true, false}) {
    std::vector<Item> items;
    for (std::size_t k = 0; k < s_.stubs.size(); ++k) {
      const StubSpec& st = s_.stubs[k];
      items.push_back({sname(st), st.net, stub_col(k), upper ? up_[k] : !up_[k]});
    }
    for (const std::string& n : s_.nets) items.push_back({"feed:" + n, n, nv_.at(n).feed, nv_.at(n).both});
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
      add("track.up(M1.b)" + pair, z3::implies(u.seg_up && w.seg_up && u.t_up == w.t_up,
                                               u.hi_up + 2 <= w.lo_up || w.hi_up + 2 <= u.lo_up));
      add("track.dn(M1.b)" + pair, z3::implies(u.seg_dn && w.seg_dn && u.t_dn == w.t_dn,
                                               u.hi_dn + 2 <= w.lo_dn || w.hi_dn + 2 <= u.lo_dn));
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
  }
  return sol;
}

SolveResult Model::solve(const SolveOptions& opt) {
  auto t0 = std::chrono::steady_clock::now();
  z3::set_param("smt.random_seed", static_cast<int>(opt.seed));
  z3::set_param("sat.random_seed", static_cast<int>(opt.seed));
  SolveResult res;
  if (opt.sites) {
    // A fixed width: a tracked solver first, so that UNSAT names its constraints.
    z3::solver sv(ctx_);
    std::set<std::string> seen;
    for (const auto& [name, e] : cons_) {
      if (!seen.insert(name).second) throw Error("internal: constraint name used twice: " + name);
      sv.add(e, name.c_str());
    }
    std::string wname = "cell.width=" + std::to_string(*opt.sites);
    sv.add(W_ == *opt.sites, wname.c_str());
    if (sv.check() != z3::sat) {
      for (const auto& c : sv.unsat_core()) {
        std::string name = c.to_string();
        if (name.size() > 1 && name.front() == '|') name = name.substr(1, name.size() - 2);
        res.core.push_back(name);
      }
      std::sort(res.core.begin(), res.core.end());
      res.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      return res;
    }
  }
  z3::expr wire = ctx_.int_val(0);
  for (const std::string& n : s_.nets) {
    NetVars& v = nv_.at(n);
    wire = wire + z3::ite(v.in_up, v.hi_up - v.lo_up, ctx_.int_val(0)) + z3::ite(v.in_dn, v.hi_dn - v.lo_dn, ctx_.int_val(0));
  }
  int sites = 0;
  if (opt.sites) {
    sites = *opt.sites;
  } else {
    // The narrowest width first, on its own objective.
    z3::optimize o(ctx_);
    for (const auto& [name, e] : cons_) o.add(e);
    o.minimize(W_);
    if (o.check() != z3::sat) throw Error(s_.name + ": no slice of any width satisfies the template");
    sites = o.get_model().eval(W_, true).get_numeral_int();
  }
  // Then shorter channel segments at that width: descend on total span, a bounded number
  // of steps (a step count, not a clock, so the result is the same on every machine).
  z3::solver sv(ctx_);
  for (const auto& [name, e] : cons_) sv.add(e);
  sv.add(W_ == sites);
  if (sv.check() != z3::sat) throw Error(s_.name + ": no solution at " + std::to_string(sites) + " sites");
  z3::model best = sv.get_model();
  for (int step = 0; step < kWireSteps; ++step) {
    int w = best.eval(wire, true).get_numeral_int();
    sv.add(wire < w);
    if (sv.check() != z3::sat) break;
    best = sv.get_model();
  }
  res.sat = true;
  res.sol = read(best);
  res.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return res;
}

}  // namespace

SolveResult solve_slice(const Slice& s, const SliceTemplate& t, const SliceRules& r, const SolveOptions& opt) {
  Model m(s, t, r);
  return m.solve(opt);
}

}  // namespace urchin
