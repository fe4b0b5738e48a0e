// urchin-gen: solve, check and write one slice.
//   urchin-gen specs --netlist F.cdl --cell C
//   urchin-gen build --netlist F.cdl --cell C --rules R.json --footprints FP.json
//                    --template T.json --out DIR [--sites N] [--seed S]
//                    [--cells BUILD/cells]   (with --cells, a cell whose schematic
//                    instantiates slices is composed of them: a row of their LEF and GDS
//                    from BUILD/cells, wired on Metal3/Metal4; without, it is solved flat)
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>

#include "urchin/compose.h"
#include "urchin/error.h"
#include "urchin/slice.h"
#include "urchin/writers.h"

namespace fs = std::filesystem;
using namespace urchin;

namespace {

std::map<std::string, std::string> parse_args(int argc, char** argv) {
  std::map<std::string, std::string> a;
  for (int i = 2; i < argc; ++i) {
    std::string k = argv[i];
    if (k.rfind("--", 0) != 0 || i + 1 >= argc) throw Error("bad argument '" + k + "' (options take a value)");
    a[k.substr(2)] = argv[++i];
  }
  return a;
}

const std::string& need(const std::map<std::string, std::string>& a, const char* k) {
  auto it = a.find(k);
  if (it == a.end()) throw Error(std::string("missing --") + k);
  return it->second;
}

int to_int(const std::string& s, const char* what) {
  try {
    std::size_t used = 0;
    int v = std::stoi(s, &used);
    if (used == s.size()) return v;
  } catch (const std::exception&) {
  }
  throw Error(std::string("--") + what + " wants a whole number, not '" + s + "'");
}

int cmd_specs(const std::map<std::string, std::string>& a) {
  Subckt sc = read_subckt(need(a, "netlist"), need(a, "cell"));
  std::set<std::string> specs;
  for (const Device& d : sc.devices) specs.insert(d.footprint_spec());
  for (const auto& s : specs) std::cout << s << "\n";
  return 0;
}

int cmd_compose(const std::map<std::string, std::string>& a);

int cmd_build(const std::map<std::string, std::string>& a) {
  const std::string cell = need(a, "cell");
  if (a.count("cells")) return cmd_compose(a);
  Subckt sc = read_subckt(need(a, "netlist"), cell);
  SliceRules rules = SliceRules::from(Rules::load(need(a, "rules")));
  FootprintLib lib = FootprintLib::load(need(a, "footprints"));
  SliceTemplate tpl = SliceTemplate::load(need(a, "template"));
  Slice slice = Slice::classify(sc, lib, tpl, rules);
  SolveOptions opt;
  if (a.count("sites")) opt.sites = to_int(a.at("sites"), "sites");
  if (a.count("seed")) opt.seed = static_cast<unsigned>(to_int(a.at("seed"), "seed"));
  SolveResult res = solve_slice(slice, tpl, rules, opt);
  if (!res.sat) {
    std::string line = cell + ": UNSAT at " + std::to_string(*opt.sites) + " sites; unsat core (" +
                       std::to_string(res.core.size()) + "):";
    for (const auto& c : res.core) line += " " + c;
    std::cerr << line << "\n";
    return 3;
  }
  Drawing d = draw_slice(slice, res.sol, tpl, rules);
  CheckedWrite w = check_and_write(cell, d, d, d.device_metal, tpl, rules, need(a, "out"));
  if (!w.written()) {
    std::cerr << refusal_line(cell, w.violations) << "\n";
    return 4;
  }
  char buf[256];
  std::snprintf(buf, sizeof buf, "%s: %d sites x %d tracks (%s x %s um), %zu devices, solved in %.2f s CPU%s\n",
                cell.c_str(), res.sol.sites, tpl.height_tracks, nm_to_um(d.width).c_str(), nm_to_um(d.height).c_str(),
                slice.devices.size(), res.seconds, res.proven_minimal ? "" : " (width not proven minimal)");
  std::cout << buf;
  return 0;
}

// A cell made of laid-out slices in a row, wired on Metal3 (compose.h).
int cmd_compose(const std::map<std::string, std::string>& a) {
  const std::string cell = need(a, "cell");
  Composite comp = read_composite(need(a, "netlist"), cell);
  std::size_t devices = read_subckt(need(a, "netlist"), cell).devices.size();
  SliceRules rules = SliceRules::from(Rules::load(need(a, "rules")));
  FootprintLib lib = FootprintLib::load(need(a, "footprints"));
  SliceTemplate tpl = SliceTemplate::load(need(a, "template"));
  fs::path out = fs::absolute(need(a, "out")).lexically_normal();
  if (out.filename().empty()) out = out.parent_path();  // "dir/"
  std::string cells = a.at("cells");
  ComposeResult res = compose_cell(comp, cells, out.string(), lib, tpl, rules);
  if (!res.sat) {
    std::string line = cell + ": no row of its slices routes on Metal3; unsat core (" + std::to_string(res.core.size()) + "):";
    for (const auto& c : res.core) line += " " + c;
    std::cerr << line << "\n";
    return 3;
  }
  CheckedWrite w = check_and_write(cell, res.own, res.view, check_neighbours(res), tpl, rules, out.string());
  if (!w.written()) {
    std::cerr << refusal_line(cell, w.violations) << "\n";
    return 4;
  }
  std::string order;
  for (const auto& b : res.order) order += (order.empty() ? "" : " ") + b;
  char buf[512];
  std::snprintf(buf, sizeof buf, "%s: %d sites x %d tracks (%s x %s um), %zu devices, solved in %.2f s CPU (row: %s)\n",
                cell.c_str(), res.sites, tpl.height_tracks, nm_to_um(res.own.width).c_str(),
                nm_to_um(res.own.height).c_str(), devices, res.seconds, order.c_str());
  std::cout << buf;
  std::snprintf(buf, sizeof buf, "%s: power straps on TopMetal1 and TopMetal2: GND %d stacks (widest gap %s um), VEE %d stacks (widest gap %s um), %.2f ohm a stack, %.2f ohm a strap end to end\n",
                cell.c_str(), res.power.stacks.at("GND"), nm_to_um(res.power.widest_gap.at("GND")).c_str(), res.power.stacks.at("VEE"),
                nm_to_um(res.power.widest_gap.at("VEE")).c_str(), res.power.stack_ohm, res.power.strap_ohm);
  std::cout << buf;
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    if (argc < 2) throw Error("usage: urchin-gen specs|build --option value ...");
    std::string cmd = argv[1];
    auto a = parse_args(argc, argv);
    if (cmd == "specs") return cmd_specs(a);
    if (cmd == "build") return cmd_build(a);
    throw Error("unknown command '" + cmd + "' (specs, build)");
  } catch (const Error& e) {
    std::cerr << "urchin-gen: " << e.what() << "\n";
    return 1;
  } catch (const std::exception& e) {
    std::cerr << "urchin-gen: " << e.what() << "\n";
    return 1;
  }
}
