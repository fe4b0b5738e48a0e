// The geometry check stops a damaged drawing before anything is written, through the
// library calls urchin-gen makes (check_and_write), for a solved slice and a composed cell;
// and a composed cell's row solve, or a slice's fixed-width solve, that reaches its resource
// limit fails with the reason.
// It needs the build's inputs, so tests/gen/t_geometry_check_catches_fault.sh runs it:
//   test_geometry_fault NETLIST_DIR RULES_JSON FOOTPRINTS_JSON TEMPLATE_JSON CELLS_DIR WORK_DIR
#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

#include "urchin/compose.h"
#include "urchin/error.h"
#include "urchin/slice.h"
#include "urchin/writers.h"

namespace fs = std::filesystem;
using namespace urchin;

namespace {

int failures = 0;

void expect(bool ok, const std::string& what) {
  std::printf("%s: %s\n", ok ? "ok  " : "FAIL", what.c_str());
  if (!ok) ++failures;
}

struct Inputs {
  std::string netlists, cells, work;
  SliceRules rules;
  FootprintLib lib;
  SliceTemplate tpl;
  std::string cdl(const std::string& cell) const { return netlists + "/" + cell + ".cdl"; }
};

// DELIBERATE TEST BUG: not part of the generator; this test applies it to a copy of a drawing
// so that the geometry check has a real fault to refuse.
// A copy of the layer's first drawn wire beside it, one manufacturing grid step closer than
// `space` (the layer's spacing rule): right of a vertical wire, above a horizontal one.
Drawing with_space_fault(Drawing d, const std::string& layer, Coord space, Coord grid) {
  for (const Shape& s : d.shapes)
    if (s.layer == layer && s.purpose == "drawing") {
      const bool vertical = s.r.height() > s.r.width();
      Rect f = vertical ? s.r.moved(s.r.width() + space - grid, 0) : s.r.moved(0, s.r.height() + space - grid);
      d.shapes.push_back({layer, "drawing", f, "TEST_BUG"});
      return d;
    }
  throw Error("no " + layer + " wire to place a fault beside");
}

bool has_rule(const std::vector<Violation>& v, const std::string& rule) {
  for (const Violation& x : v)
    if (x.rule == rule) return true;
  return false;
}

// A fresh output folder: the test then knows whatever is in it was written by the call.
std::string fresh(const Inputs& in, const std::string& name) {
  fs::path p = fs::absolute(fs::path(in.work) / name).lexically_normal();
  fs::remove_all(p);
  return p.string();
}

// The clean drawing passes the check and its three files are written.
void clean_passes(const std::string& cell, const Drawing& own, const Drawing& view, const std::vector<Shape>& below,
                  const Inputs& in, const std::string& dir) {
  CheckedWrite w = check_and_write(cell, own, view, below, in.tpl, in.rules, dir);
  expect(w.written(), cell + ": the clean drawing passes" + (w.written() ? "" : " (" + refusal_line(cell, w.violations) + ")"));
  for (const char* ext : {".own.gds", ".place.py", ".lef"})
    expect(fs::is_regular_file(fs::path(dir) / (cell + ext)), cell + ": " + cell + ext + " written");
}

// The damaged copy is refused, the rule named, and its fresh folder never created.
void damage_refused(const std::string& cell, const Drawing& bad, const Drawing& view, const std::vector<Shape>& below,
                    const std::string& rule, const Inputs& in, const std::string& dir) {
  CheckedWrite w = check_and_write(cell, bad, view, below, in.tpl, in.rules, dir);
  expect(!w.written(), cell + ": the damaged copy is refused");
  if (!w.written()) std::printf("refused: %s\n", refusal_line(cell, w.violations).c_str());
  expect(has_rule(w.violations, rule), cell + ": a violation names " + rule);
  expect(!fs::exists(dir), cell + ": nothing written into " + dir);
}

// A slice solved and drawn as urchin-gen build does it.
Drawing solve_flat(const std::string& cell, const Inputs& in) {
  Subckt sc = read_subckt(in.cdl(cell), cell);
  Slice slice = Slice::classify(sc, in.lib, in.tpl, in.rules);
  SolveResult res = solve_slice(slice, in.tpl, in.rules, {});
  if (!res.sat) throw Error(cell + ": no solution");
  return draw_slice(slice, res.sol, in.tpl, in.rules);
}

void slice_case(const Inputs& in) {
  const std::string cell = "ecl_dlatch_lo";
  Drawing d = solve_flat(cell, in);
  clean_passes(cell, d, d, d.device_metal, in, fresh(in, "slice_clean"));
  Drawing bad = with_space_fault(d, "Metal2", in.rules.m2_space, in.rules.grid);
  damage_refused(cell, bad, d, bad.device_metal, "Mn.b", in, fresh(in, "slice_fault"));
}

void composed_case(const Inputs& in) {
  const std::string cell = "ecl_demux12";
  Composite comp = read_composite(in.cdl(cell), cell);
  const std::string dir = fresh(in, "composed_clean");
  ComposeResult res = compose_cell(comp, in.cells, dir, in.lib, in.tpl, in.rules);
  expect(res.sat, cell + ": its row routes");
  if (!res.sat) return;
  std::printf("%s: row solved with %.0f z3 resource units (limit %u)\n", cell.c_str(), res.row_units, kRowRlimit);
  clean_passes(cell, res.own, res.view, check_neighbours(res), in, dir);
  Drawing bad = with_space_fault(res.own, "Metal3", in.rules.m3_space, in.rules.grid);
  damage_refused(cell, bad, res.view, check_neighbours(res), "M3.b", in, fresh(in, "composed_fault"));
}

// The message of the Error a call throws, or what it returned instead (a limit must be an error).
template <typename F>
std::string error_of(F call) {
  try {
    return "no error: " + call();
  } catch (const Error& e) {
    return e.what();
  }
}

// A row's solve given a few z3 units fails with the reason, never a row or an unsat core.
void row_limit_case(const Inputs& in) {
  const std::string cell = "ecl_demux12";
  constexpr unsigned kTiny = 1000;  // far below any row's need (the measured ones: compose.h)
  Composite comp = read_composite(in.cdl(cell), cell);
  const std::string dir = fresh(in, "composed_limit");
  const std::string what = error_of([&] {
    ComposeResult res = compose_cell(comp, in.cells, dir, in.lib, in.tpl, in.rules, kTiny);
    return std::string(res.sat ? "a row" : "an unsat core");
  });
  std::printf("limit: %s\n", what.c_str());
  expect(what.find("resource limit of " + std::to_string(kTiny) + " z3 units") != std::string::npos,
         cell + ": a row's solve of " + std::to_string(kTiny) + " z3 units fails with its limit");
  expect(!fs::exists(dir), cell + ": nothing written at the limit");
}

// A width asked for: solved within its stated budget at the latch's own width; given a few z3
// units it fails with the reason, never an UNSAT with a core.
void fixed_width_limit_case(const Inputs& in) {
  const std::string cell = "ecl_dlatch_lo";
  Subckt sc = read_subckt(in.cdl(cell), cell);   // the slice refers to it: it must outlive the solves
  Slice slice = Slice::classify(sc, in.lib, in.tpl, in.rules);
  const int sites = solve_slice(slice, in.tpl, in.rules, {}).sol.sites;
  SolveOptions at_width;
  at_width.sites = sites;
  expect(solve_slice(slice, in.tpl, in.rules, at_width).sat,
         cell + ": its own width (" + std::to_string(sites) + " sites) solves within " + std::to_string(kFixedRlimit) + " z3 units");
  constexpr unsigned kTiny = 1000;
  SolveOptions starved = at_width;
  starved.fixed_rlimit = kTiny;
  const std::string what = error_of([&] {
    SolveResult r = solve_slice(slice, in.tpl, in.rules, starved);
    return std::string(r.sat ? "a solution" : "an UNSAT with a core");
  });
  std::printf("fixed: %s\n", what.c_str());
  expect(what.find("resource limit of " + std::to_string(kTiny) + " z3 units") != std::string::npos,
         cell + ": a fixed width given " + std::to_string(kTiny) + " z3 units fails with its limit");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 7) {
    std::fprintf(stderr, "usage: test_geometry_fault NETLIST_DIR RULES FOOTPRINTS TEMPLATE CELLS_DIR WORK_DIR\n");
    return 2;
  }
  try {
    Inputs in{argv[1], argv[5], argv[6], SliceRules::from(Rules::load(argv[2])), FootprintLib::load(argv[3]),
              SliceTemplate::load(argv[4])};
    slice_case(in);
    composed_case(in);
    row_limit_case(in);
    fixed_width_limit_case(in);
  } catch (const std::exception& e) {
    expect(false, std::string("error: ") + e.what());
  }
  std::printf("%d failed\n", failures);
  return failures ? 1 : 0;
}
