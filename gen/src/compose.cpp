// Composition of laid-out slices into one cell (see compose.h).
#include "urchin/compose.h"

#include <z3++.h>

#include <algorithm>
#include <ctime>
#include <cstdlib>
#include <iostream>
#include <limits>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>

#include "urchin/error.h"
#include "urchin/macro.h"
#include "urchin/power.h"
#include "urchin/writers.h"

namespace urchin {
namespace {

namespace fs = std::filesystem;

// One slice of the row: a child instance or the glue.
struct Block {
  std::string name;                           // instance name, or "glue"
  Macro macro;
  std::map<std::string, std::string> net_of;  // pin -> net of the composite
  bool glue = false;
  int sites = 0;
};

// A Via2 can land on a stub at a track when the stub reaches past the via by V2.c1.
struct Landing {
  Rect stub;
  int track_lo, track_hi;
};

// One end of a net between slices: a pin of a block and the stubs its via may use.
struct Terminal {
  int block;
  std::string pin;
  std::vector<Landing> landings;
};

struct RoutedNet {
  std::string net;
  std::vector<Terminal> ends;
};

bool is_line(const std::string& net, const SliceTemplate& t) { return net == "GND" || net == "VEE" || net == t.bias_net; }

std::vector<Landing> landings(const Macro& m, const std::string& pin, const SliceTemplate& t, const SliceRules& r) {
  std::vector<Landing> out;
  Coord reach = r.via2_size / 2 + r.m2_via2_endcap;
  for (const Rect& s : m.stubs(pin, t.m2_wire)) {
    Landing l{s, -1, -1};
    for (int k = 1; k + 1 < t.height_tracks; ++k) {
      Coord y = t.track_y(k);
      if (y - reach < s.y0 || y + reach > s.y1) continue;
      if (l.track_lo < 0) l.track_lo = k;
      l.track_hi = k;
    }
    if (l.track_lo >= 0) out.push_back(l);
  }
  return out;
}

// Half the length of a jog's Metal3 pad: Via2 and Via3 enclosed with endcap, M3.d area.
Coord pad_half(const SliceRules& r) {
  Coord need = static_cast<Coord>(std::ceil(r.m3_area_nm2 / static_cast<double>(r.m3_width)));
  return std::max(r.on_grid((need + 1) / 2), r.via2_size / 2 + r.m3_via_endcap);
}

class RowModel {
 public:
  // order: empty, z3 chooses the order of the blocks; else the blocks in this order.
  // rlimit: z3 resource units each check may spend (the optimiser's, the core's solver's).
  RowModel(const std::vector<Block>& blocks, const std::vector<RoutedNet>& nets, const SliceTemplate& t,
           const SliceRules& r, std::vector<int> order, unsigned rlimit)
      : b_(blocks), n_(nets), t_(t), r_(r), order_(std::move(order)), rlimit_(rlimit), opt_(ctx_) {}

  struct Result {
    bool sat = false;
    std::vector<int> pos;                  // per block, in sites
    std::vector<int> track;                // per net
    std::vector<std::vector<int>> choice;  // per net, per end: landing index
    std::vector<std::vector<int>> land;    // per net, per end: the track its via lands on
    std::vector<std::string> core;
    std::string unknown;  // z3's reason when a check gave up (its resource limit): no answer
    double units = 0;     // resource units spent
  };

  Result solve() {
    build();
    Result res;
    opt_.set(limit());
    const double before = units(opt_.statistics());
    z3::check_result cr = opt_.check();
    res.units = units(opt_.statistics()) - before;
    if (cr == z3::unknown) {
      res.unknown = Z3_optimize_get_reason_unknown(ctx_, opt_);  // (z3++.h has no wrapper)
      return res;
    }
    if (cr == z3::unsat) {
      explain(res);
      return res;
    }
    z3::model m = opt_.get_model();
    auto val = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int(); };
    res.sat = true;
    for (auto& p : pos_) res.pos.push_back(val(p));
    for (auto& k : track_) res.track.push_back(val(k));
    for (auto& cs : choice_) {
      res.choice.emplace_back();
      for (auto& c : cs) res.choice.back().push_back(val(c));
    }
    for (auto& ks : land_) {
      res.land.emplace_back();
      for (auto& k : ks) res.land.back().push_back(val(k));
    }
    return res;
  }

 private:
  z3::expr num(Coord v) { return ctx_.int_val(static_cast<int64_t>(v)); }

  z3::params limit() {
    z3::params p(ctx_);
    p.set("rlimit", rlimit_);
    return p;
  }

  // The context's resource units so far (z3 counts them per context, across checks).
  static double units(const z3::stats& st) {
    for (unsigned i = 0; i < st.size(); ++i)
      if (st.key(i) == "rlimit count") return st.is_uint(i) ? static_cast<double>(st.uint_value(i)) : st.double_value(i);
    return 0;
  }

  void add(const std::string& name, const z3::expr& e) {
    cons_.emplace_back(name, e);
    opt_.add(e);
  }

  void build() {
    int total = 0;
    for (const Block& b : b_) total += b.sites;
    // Blocks tile the row: each inside it, no two overlapping (so they abut).
    for (std::size_t i = 0; i < b_.size(); ++i) {
      pos_.push_back(ctx_.int_const(("pos_" + b_[i].name).c_str()));
      add("row.inside[" + b_[i].name + "]", pos_[i] >= 0 && pos_[i] + b_[i].sites <= total);
    }
    for (std::size_t k = 0; k + 1 < order_.size(); ++k)
      add("row.order[" + b_[order_[k]].name + "," + b_[order_[k + 1]].name + "]",
          pos_[order_[k]] + b_[order_[k]].sites == pos_[order_[k + 1]]);
    if (order_.empty())
      for (std::size_t i = 0; i < b_.size(); ++i)
        for (std::size_t j = i + 1; j < b_.size(); ++j)
          add("row.apart[" + b_[i].name + "," + b_[j].name + "]",
              pos_[i] + b_[i].sites <= pos_[j] || pos_[j] + b_[j].sites <= pos_[i]);
    // Where each end can be, from where its block can be (exact when the order is given):
    // a spacing constraint between two wires that can never come near each other always
    // holds and is left out, which keeps the optimiser's model small on a long row.
    std::vector<int> pmin(b_.size(), 0), pmax(b_.size());
    for (std::size_t i = 0; i < b_.size(); ++i) pmax[i] = total - b_[i].sites;
    for (std::size_t k = 0, at = 0; k < order_.size(); at += b_[order_[k]].sites, ++k)
      pmin[order_[k]] = pmax[order_[k]] = static_cast<int>(at);
    std::vector<std::vector<std::pair<Coord, Coord>>> xr(n_.size());   // per net, per end: x range
    std::vector<std::pair<Coord, Coord>> span(n_.size());              // per net: its trunk's range
    for (std::size_t n = 0; n < n_.size(); ++n) {
      span[n] = {std::numeric_limits<Coord>::max(), std::numeric_limits<Coord>::min()};
      for (const Terminal& te : n_[n].ends) {
        Coord lo = std::numeric_limits<Coord>::max(), hi = std::numeric_limits<Coord>::min();
        for (const Landing& l : te.landings) {
          Coord x = (l.stub.x0 + l.stub.x1) / 2;
          lo = std::min(lo, x);
          hi = std::max(hi, x);
        }
        xr[n].push_back({lo + pmin[te.block] * t_.site_width, hi + pmax[te.block] * t_.site_width});
        span[n] = {std::min(span[n].first, xr[n].back().first), std::max(span[n].second, xr[n].back().second)};
      }
    }
    auto apart = [](std::pair<Coord, Coord> p, std::pair<Coord, Coord> q, Coord d) {
      return p.first - q.second >= d || q.first - p.second >= d;
    };
    // Each net: a Metal3 trunk on one track over all its ends. An end whose stub reaches
    // the trunk's track takes a Via2 onto it; any other end lands on a Metal3 pad at a
    // track its stub reaches and climbs to the trunk on Metal4 (a jog).
    Coord ext = r_.via2_size / 2 + r_.m3_via_endcap;
    z3::expr length = ctx_.int_val(0), jogs = ctx_.int_val(0);
    for (std::size_t n = 0; n < n_.size(); ++n) {
      const RoutedNet& rn = n_[n];
      track_.push_back(ctx_.int_const(("track_" + rn.net).c_str()));
      lo_.push_back(ctx_.int_const(("lo_" + rn.net).c_str()));
      hi_.push_back(ctx_.int_const(("hi_" + rn.net).c_str()));
      choice_.emplace_back();
      land_.emplace_back();
      direct_.emplace_back();
      x_.emplace_back();
      for (std::size_t e = 0; e < rn.ends.size(); ++e) {
        const Terminal& te = rn.ends[e];
        std::string tag = rn.net + "," + b_[te.block].name + "." + te.pin;
        z3::expr c = ctx_.int_const(("stub_" + tag).c_str());
        z3::expr k = ctx_.int_const(("land_" + tag).c_str());
        z3::expr direct = ctx_.bool_const(("direct_" + tag).c_str());
        z3::expr any = ctx_.bool_val(false);
        z3::expr x = num(0);
        for (std::size_t s = 0; s < te.landings.size(); ++s) {
          const Landing& l = te.landings[s];
          any = any || (c == static_cast<int>(s) && k >= l.track_lo && k <= l.track_hi);
          x = z3::ite(c == static_cast<int>(s), num((l.stub.x0 + l.stub.x1) / 2), x);
        }
        add("via2.lands[" + tag + "]", any);
        add("via2.direct[" + tag + "]", direct == (k == track_[n]));
        z3::expr xa = num(t_.site_width) * pos_[te.block] + x;
        add("m3.span[" + tag + "]", lo_[n] <= xa && xa <= hi_[n]);
        choice_.back().push_back(c);
        land_.back().push_back(k);
        direct_.back().push_back(direct);
        x_.back().push_back(xa);
        jogs = jogs + z3::ite(direct, ctx_.int_val(0), ctx_.int_val(1));
      }
      // a trunk no longer than its ends need (what the optimum gives anyway), so that the
      // ranges above bound it
      add("m3.bound[" + rn.net + "]", lo_[n] >= num(span[n].first) && hi_[n] <= num(span[n].second));
      length = length + (hi_[n] - lo_[n]);
    }
    // Wires that would meet on one track: trunks of different nets, and a jog's pad
    // against another net's trunk or pad.
    Coord gap = 2 * ext + r_.m3_space, pad = pad_half(r_);
    for (std::size_t a = 0; a < n_.size(); ++a)
      for (std::size_t b = 0; b < n_.size(); ++b) {
        if (a == b) continue;
        if (a < b && !apart(span[a], span[b], gap))
          add("m3.space[" + n_[a].net + "," + n_[b].net + "]",
              track_[a] != track_[b] || hi_[a] + num(gap) <= lo_[b] || hi_[b] + num(gap) <= lo_[a]);
        for (std::size_t e = 0; e < n_[a].ends.size(); ++e) {
          const z3::expr& xe = x_[a][e];
          std::string tag = n_[a].net + "." + std::to_string(e);
          if (!apart(xr[a][e], span[b], pad + r_.m3_space + ext))
            add("m3.pad_trunk[" + tag + "," + n_[b].net + "]",
              direct_[a][e] || land_[a][e] != track_[b] || xe + num(pad + r_.m3_space + ext) <= lo_[b] ||
                  xe - num(pad + r_.m3_space + ext) >= hi_[b]);
          if (a < b)
            for (std::size_t f = 0; f < n_[b].ends.size(); ++f) {
              if (apart(xr[a][e], xr[b][f], 2 * pad + r_.m3_space)) continue;
              const z3::expr& xf = x_[b][f];
              add("m3.pad_pad[" + tag + "," + n_[b].net + "." + std::to_string(f) + "]",
                  direct_[a][e] || direct_[b][f] || land_[a][e] != land_[b][f] || xe - xf >= num(2 * pad + r_.m3_space) ||
                      xf - xe >= num(2 * pad + r_.m3_space));
            }
        }
      }
    opt_.minimize(jogs);
    opt_.minimize(length);
  }

  // Which constraints cannot hold together: a tracked solver over the same model, under
  // the same limit; one that gives up names no core.
  void explain(Result& res) {
    z3::solver s(ctx_);
    s.set(limit());
    std::map<std::string, std::string> by_tag;
    int i = 0;
    for (const auto& [name, e] : cons_) {
      std::string tag = "c" + std::to_string(i++);
      by_tag[tag] = name;
      s.add(e, tag.c_str());
    }
    const double before = units(s.statistics());
    z3::check_result cr = s.check();
    res.units += units(s.statistics()) - before;
    if (cr == z3::unsat)
      for (const auto& c : s.unsat_core()) res.core.push_back(by_tag[c.to_string()]);
    else if (cr == z3::unknown)
      res.unknown = s.reason_unknown();
    else  // the optimiser's unsat and a plain solver's sat: z3 disagrees with itself
      throw Error("internal: the row's optimiser found no row, its plain solver one");
  }

  const std::vector<Block>& b_;
  const std::vector<RoutedNet>& n_;
  const SliceTemplate& t_;
  const SliceRules& r_;
  std::vector<int> order_;
  unsigned rlimit_;
  z3::context ctx_;
  z3::optimize opt_;
  std::vector<z3::expr> pos_, track_, lo_, hi_;
  std::vector<std::vector<z3::expr>> choice_, land_, direct_, x_;
  std::vector<std::pair<std::string, z3::expr>> cons_;
};

Macro macro_of_text(const std::string& lef, const std::string& cell) {
  std::istringstream in(lef);
  return parse_macro(in, "(glue LEF)", cell);
}

}  // namespace

std::string row_limit_message(const std::string& cell, unsigned rlimit, const std::string& reason) {
  return cell + ": the row's solve reached its resource limit of " + std::to_string(rlimit) +
         " z3 units (" + reason + "): no row found and none refuted";
}

std::vector<Shape> check_neighbours(const ComposeResult& res) {
  std::vector<Shape> below = res.own.device_metal;
  below.insert(below.end(), res.landing.begin(), res.landing.end());
  below.insert(below.end(), res.rails.begin(), res.rails.end());
  return below;
}

ComposeResult compose_cell(const Composite& c, const std::string& cells_dir, const std::string& out_dir,
                           const FootprintLib& lib, const SliceTemplate& t, const SliceRules& r, unsigned rlimit) {
  if (rlimit == 0) throw Error(c.name + ": a row's resource limit of 0 z3 units is none (z3 reads 0 as unlimited)");
  const std::clock_t c0 = std::clock();  // CPU time of this process (the solve), not the wall
  ComposeResult res;
  std::vector<Block> blocks;
  for (const ChildInstance& ci : c.children) {
    fs::path lef = fs::path(cells_dir) / ci.cell / (ci.cell + ".lef");
    Block b{ci.name, read_macro(lef.string(), ci.cell), ci.nets, false, 0};
    for (const Shape& o : b.macro.obs)
      if (o.layer != "Metal1" && o.layer != "Metal2")
        throw Error(c.name + ": " + ci.cell + " has " + o.layer + " of its own; slices nest one level only");
    if (b.macro.height != t.height())
      throw Error(c.name + ": " + ci.cell + " is " + nm_to_um(b.macro.height) + " um tall, not the slice height");
    blocks.push_back(b);
  }
  // The glue slice: the top level's own devices, solved like any slice.
  Slice glue_slice;
  Drawing glue;
  if (!c.glue.devices.empty()) {
    glue_slice = Slice::classify(c.glue, lib, t, r);
    SolveResult gs = solve_slice(glue_slice, t, r, {});
    if (!gs.sat) {
      res.core = gs.core;
      return res;
    }
    glue = draw_slice(glue_slice, gs.sol, t, r);
    Block b{"glue", macro_of_text(lef_text(c.name, glue, t, "glue", r), c.name), {}, true, 0};
    for (const auto& p : c.glue.ports) b.net_of[p] = p;
    blocks.push_back(b);
  }
  for (Block& b : blocks) b.sites = static_cast<int>(b.macro.width / t.site_width);

  // Nets between slices; rails and the bias line join by abutment.
  std::map<std::string, std::vector<Terminal>> ends;
  for (int i = 0; i < static_cast<int>(blocks.size()); ++i)
    for (const auto& [pin, net] : blocks[i].net_of) {
      if (is_line(net, t) || !blocks[i].macro.pins.count(pin)) continue;
      Terminal te{i, pin, landings(blocks[i].macro, pin, t, r)};
      if (te.landings.empty())
        throw Error(c.name + ": pin " + pin + " of " + blocks[i].name + " has no Metal2 stub a Via2 can land on");
      if (std::getenv("URCHIN_VERBOSE"))
        for (const Landing& l : te.landings)
          std::cerr << net << " " << blocks[i].name << "." << pin << " x " << nm_to_um(l.stub.x0) << " y " << nm_to_um(l.stub.y0)
                    << ".." << nm_to_um(l.stub.y1) << " tracks " << l.track_lo << ".." << l.track_hi << "\n";
      ends[net].push_back(te);
    }
  std::vector<RoutedNet> nets;
  for (auto& [net, te] : ends)
    if (te.size() > 1) nets.push_back({net, te});

  // Up to kFreeOrder blocks z3 chooses their order; a longer row (ecl_demux14) is too
  // many orders for its optimiser, and follows the schematic: the children in instance
  // order, the glue after the first child that shares a net with it.
  constexpr std::size_t kFreeOrder = 8;
  std::vector<int> fixed;
  if (blocks.size() > kFreeOrder) {
    int glue = -1;
    for (int i = 0; i < static_cast<int>(blocks.size()); ++i)
      if (blocks[i].glue) glue = i;
    for (int i = 0; i < static_cast<int>(blocks.size()); ++i) {
      if (blocks[i].glue) continue;
      fixed.push_back(i);
      bool shares = false;
      if (glue >= 0 && std::find(fixed.begin(), fixed.end(), glue) == fixed.end())
        for (const auto& [pin, net] : blocks[i].net_of)
          if (!is_line(net, t) && blocks[glue].net_of.count(net)) shares = true;
      if (shares) fixed.push_back(glue);
    }
    if (glue >= 0 && std::find(fixed.begin(), fixed.end(), glue) == fixed.end()) fixed.push_back(glue);
  }
  RowModel model(blocks, nets, t, r, fixed, rlimit);
  RowModel::Result sol = model.solve();
  res.seconds = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
  res.row_units = sol.units;
  if (std::getenv("URCHIN_VERBOSE"))
    std::cerr << c.name << ": the row's solve spent " << static_cast<long long>(sol.units) << " z3 resource units (limit "
              << rlimit << ")\n";
  if (!sol.unknown.empty()) throw Error(row_limit_message(c.name, rlimit, sol.unknown));
  if (!sol.sat) {
    res.core = sol.core;
    return res;
  }
  res.sat = true;

  // Draw: the glue's shapes and PCells moved to its place, the children placed whole.
  Drawing& own = res.own;
  Drawing& view = res.view;
  for (const Block& b : blocks) res.sites += b.sites;
  own.width = view.width = res.sites * t.site_width;
  // the LEF is an abstract: Metal2 obstructed but for a window around each pin wide enough
  // for a Via2's pad (half the cut and its endcap) and the Metal2 spacing beyond it
  view.abstract_keep = r.via2_size / 2 + r.m2_via2_endcap + r.m2_space;
  own.height = view.height = t.height();
  std::vector<int> order(blocks.size());
  for (std::size_t i = 0; i < blocks.size(); ++i) order[i] = static_cast<int>(i);
  std::sort(order.begin(), order.end(), [&](int a, int b) { return sol.pos[a] < sol.pos[b]; });
  for (int i : order) {
    const Block& b = blocks[i];
    Coord dx = sol.pos[i] * t.site_width;
    res.order.push_back(b.name);
    if (b.glue) {
      for (Shape s : glue.shapes) {
        s.r = s.r.moved(dx, 0);
        own.shapes.push_back(s);
        bool rail = s.layer == "Metal1" && s.r.width() == glue.width;  // the composite's own rails cover these
        if (!rail) view.shapes.push_back(s);
      }
      for (Shape s : glue.device_metal) {
        s.r = s.r.moved(dx, 0);
        own.device_metal.push_back(s);
        view.device_metal.push_back(s);
      }
      for (auto in : glue.instances) {
        in.x += dx;
        in.name = "glue/" + in.name;
        own.instances.push_back(in);
      }
      continue;
    }
    fs::path gds = fs::path(cells_dir) / b.macro.name / (b.macro.name + ".gds");
    // lexically: symlinked build folders keep the same script
    std::string rel = fs::absolute(gds).lexically_normal().lexically_relative(out_dir).generic_string();
    own.children.push_back({b.macro.name, rel, dx});
    for (Shape s : b.macro.obs) view.shapes.push_back({s.layer, "drawing", s.r.moved(dx, 0), ""});
  }
  // Every block's signal pins in the view: the composite's ports as pins, the rest as
  // obstructions (they are wired inside).
  std::set<std::string> ports(c.ports.begin(), c.ports.end());
  for (int i : order) {
    const Block& b = blocks[i];
    Coord dx = sol.pos[i] * t.site_width;
    for (const auto& [pin, shapes] : b.macro.pins) {
      auto it = b.net_of.find(pin);
      if (it == b.net_of.end() || is_line(it->second, t)) continue;
      bool port = ports.count(it->second) > 0;
      for (const Shape& s : shapes)
        view.shapes.push_back({s.layer, port ? "pin" : "drawing", s.r.moved(dx, 0), it->second});
      if (port && b.macro.outputs.count(pin)) view.outputs.push_back(it->second);
    }
  }
  // Metal3 trunks, Via2 landings, and jogs (pad, Via3s, Metal4).
  Coord vh = r.via2_size / 2, ext = vh + r.m3_via_endcap, pad = pad_half(r);
  auto both = [&](const Shape& s) {
    own.shapes.push_back(s);
    view.shapes.push_back(s);
  };
  auto via = [&](const char* layer, Coord x, Coord y, const std::string& net) {
    both({layer, "drawing", {x - vh, y - vh, x + vh, y + vh}, net});
  };
  std::map<std::string, Rect> label_at;
  for (std::size_t n = 0; n < nets.size(); ++n) {
    const std::string& net = nets[n].net;
    Coord y = t.track_y(sol.track[n]);
    Coord x0 = own.width, x1 = 0;
    for (std::size_t e = 0; e < nets[n].ends.size(); ++e) {
      const Terminal& te = nets[n].ends[e];
      Rect stub = te.landings[sol.choice[n][e]].stub.moved(sol.pos[te.block] * t.site_width, 0);
      Coord x = (stub.x0 + stub.x1) / 2, yl = t.track_y(sol.land[n][e]);
      x0 = std::min(x0, x);
      x1 = std::max(x1, x);
      via("Via2", x, yl, net);
      if (yl != y) {
        both({"Metal3", "drawing", {x - pad, yl - r.m3_width / 2, x + pad, yl + r.m3_width / 2}, net});
        via("Via3", x, yl, net);
        via("Via3", x, y, net);
        Coord e4 = vh + r.m4_via_endcap;
        Coord len = std::abs(y - yl) + 2 * e4;
        Coord need = static_cast<Coord>(std::ceil(r.m4_area_nm2 / static_cast<double>(r.m3_width)));
        Coord grow = len < need ? r.on_grid((need - len + 1) / 2) : 0;
        both({"Metal4", "drawing", {x - r.m3_width / 2, std::min(y, yl) - e4 - grow, x + r.m3_width / 2,
                                    std::max(y, yl) + e4 + grow}, net});
      }
      res.landing.push_back({"Metal2", "drawing", stub, net});
      if (!label_at.count(net)) label_at[net] = stub;
    }
    Coord need = static_cast<Coord>(std::ceil(r.m3_area_nm2 / static_cast<double>(r.m3_width)));
    Coord grow = std::max<Coord>(0, r.on_grid((need - (x1 - x0 + 2 * ext) + 1) / 2));
    both({"Metal3", "drawing", {x0 - ext - grow, y - r.m3_width / 2, x1 + ext + grow, y + r.m3_width / 2}, net});
  }
  // Power straps over the rails, their via stacks clear of the row's own wiring and of the
  // slices' Metal2 (power.h).
  std::map<std::string, std::vector<Rect>> obstacles;
  for (int i : order) {
    const Block& b = blocks[i];
    Coord dx = sol.pos[i] * t.site_width;
    if (b.glue) {
      for (const std::vector<Shape>* v : {&glue.shapes, &glue.device_metal})
        for (const Shape& s : *v)
          if (s.layer == "Metal2") obstacles["Metal2"].push_back(s.r.moved(dx, 0));
      continue;
    }
    // (the slices' Metal2 also goes to the geometry check, as neighbours of the stacks)
    for (const Shape& s : b.macro.obs)
      if (s.layer == "Metal2") {
        obstacles["Metal2"].push_back(s.r.moved(dx, 0));
        res.landing.push_back({"Metal2", "drawing", s.r.moved(dx, 0), ""});
      }
    for (const auto& [pin, shapes] : b.macro.pins)
      for (const Shape& s : shapes) {
        if (s.layer == "Metal2") {
          obstacles["Metal2"].push_back(s.r.moved(dx, 0));
          res.landing.push_back({"Metal2", "drawing", s.r.moved(dx, 0), b.net_of.count(pin) ? b.net_of.at(pin) : ""});
        }
        // the slices' rails: what the stacks' Via1 land on (for the geometry check)
        if (s.layer == "Metal1" && (pin == "GND" || pin == "VEE")) res.rails.push_back({"Metal1", "drawing", s.r.moved(dx, 0), pin});
      }
  }
  for (const Shape& s : own.shapes)
    if (s.layer == "Metal3" || s.layer == "Metal4") obstacles[s.layer].push_back(s.r);
  for (auto& [layer, v] : obstacles) std::sort(v.begin(), v.end());
  res.power = power_straps(own.width, obstacles, t, r);
  for (const Shape& s : res.power.shapes) both(s);
  own.straps = view.straps = res.power.straps;
  for (const Label& l : res.power.labels) own.labels.push_back(l);
  // Labels: each port once, on a stub of its net; the rails and the bias line on Metal1.
  own.labels.push_back({"Metal1", t.site_width / 2, t.rail_half() / 2, "VEE"});
  own.labels.push_back({"Metal1", t.site_width / 2, t.height() - t.rail_half() / 2, "GND"});
  own.labels.push_back({"Metal1", t.site_width / 2, t.track_y(t.bias_track), t.bias_net});
  for (const std::string& p : c.ports) {
    if (is_line(p, t)) continue;
    if (!label_at.count(p))
      for (int i : order)
        for (const auto& [pin, net] : blocks[i].net_of)
          if (net == p && !label_at.count(p)) {
            auto st = blocks[i].macro.stubs(pin, t.m2_wire);
            if (!st.empty()) label_at[p] = st.front().moved(sol.pos[i] * t.site_width, 0);
          }
    if (!label_at.count(p)) throw Error(c.name + ": port " + p + " reaches no slice pin");
    const Rect& s = label_at[p];
    own.labels.push_back({"Metal2", (s.x0 + s.x1) / 2, (s.y0 + s.y1) / 2, p});
    view.pins.push_back(p);
  }
  return res;
}

}  // namespace urchin
