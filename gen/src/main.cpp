// urchin-gen: solve, check and write one slice.
//   urchin-gen specs --netlist F.cdl --cell C
//   urchin-gen build --netlist F.cdl --cell C --rules R.json --footprints FP.json
//                    --template T.json --out DIR [--sites N] [--seed S] [--inject-fault m2-space]
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>

#include "urchin/check.h"
#include "urchin/error.h"
#include "urchin/slice.h"
#include "urchin/writers.h"

namespace fs = std::filesystem;
using namespace urchin;

namespace {

const char* kSite = "urchin_slice";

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

// Write every file under a temporary name first: nothing half-written on failure.
void write_all(const fs::path& dir, const std::map<std::string, std::string>& files) {
  fs::create_directories(dir);
  for (const auto& [name, text] : files) {
    std::ofstream f(dir / (name + ".tmp"), std::ios::binary);
    f << text;
    if (!f) throw Error("cannot write " + (dir / name).string());
  }
  for (const auto& [name, text] : files) fs::rename(dir / (name + ".tmp"), dir / name);
}

// A hand-injected Metal2 fault, for the test that the geometry check catches one.
void inject_m2_space_fault(Drawing& d, const SliceRules& r) {
  for (const Shape& s : d.shapes)
    if (s.layer == "Metal2" && s.purpose == "drawing") {
      Rect f = s.r.moved(s.r.width() + r.m2_space - 10, 0);
      d.shapes.push_back({"Metal2", "drawing", f, "INJECTED_FAULT"});
      return;
    }
}

int cmd_specs(const std::map<std::string, std::string>& a) {
  Subckt sc = read_subckt(need(a, "netlist"), need(a, "cell"));
  std::set<std::string> specs;
  for (const Device& d : sc.devices) specs.insert(d.footprint_spec());
  for (const auto& s : specs) std::cout << s << "\n";
  return 0;
}

int cmd_build(const std::map<std::string, std::string>& a) {
  const std::string cell = need(a, "cell");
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
  if (a.count("inject-fault")) {
    if (a.at("inject-fault") != "m2-space") throw Error("unknown fault '" + a.at("inject-fault") + "' (known: m2-space)");
    inject_m2_space_fault(d, rules);
  }
  auto bad = check_geometry(d.shapes, d.device_metal, rules);
  if (!bad.empty()) {
    std::cerr << cell << ": geometry check failed, " << bad.size() << " violation(s); first: " << bad.front().message << "\n";
    return 4;
  }
  fs::path out = need(a, "out");
  write_all(out, {{cell + ".own.gds", gds_bytes(cell, d)},
                  {cell + ".place.py", klayout_script(cell, d, cell + ".own.gds", cell + ".gds")},
                  {cell + ".lef", lef_text(cell, d, tpl, kSite)}});
  char buf[256];
  std::snprintf(buf, sizeof buf, "%s: %d sites x %d tracks (%s x %s um), %zu devices, solved in %.2f s%s\n",
                cell.c_str(), res.sol.sites, tpl.height_tracks, nm_to_um(d.width).c_str(), nm_to_um(d.height).c_str(),
                slice.devices.size(), res.seconds, res.proven_minimal ? "" : " (width not proven minimal)");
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
