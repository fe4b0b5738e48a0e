// A cell's files, written only after its drawing passes the geometry check (writers.h).
#include <filesystem>
#include <fstream>
#include <map>

#include "urchin/error.h"
#include "urchin/writers.h"

namespace urchin {
namespace {

namespace fs = std::filesystem;

// Every file under a temporary name first: nothing half-written on failure.
void write_all(const fs::path& dir, const std::map<std::string, std::string>& files) {
  fs::create_directories(dir);
  for (const auto& [name, text] : files) {
    std::ofstream f(dir / (name + ".tmp"), std::ios::binary);
    f << text;
    if (!f) throw Error("cannot write " + (dir / name).string());
  }
  for (const auto& [name, text] : files) fs::rename(dir / (name + ".tmp"), dir / name);
}

}  // namespace

CheckedWrite check_and_write(const std::string& cell, const Drawing& own, const Drawing& view,
                             const std::vector<Shape>& neighbours, const SliceTemplate& t, const SliceRules& r,
                             const std::string& dir) {
  CheckedWrite w{check_geometry(own.shapes, neighbours, r)};
  if (!w.written()) return w;
  write_all(dir, {{cell + ".own.gds", gds_bytes(cell, own)},
                  {cell + ".place.py", klayout_script(cell, own, cell + ".own.gds", cell + ".gds")},
                  {cell + ".lef", lef_text(cell, view, t, kSliceSite, r)}});
  return w;
}

std::string refusal_line(const std::string& cell, const std::vector<Violation>& v) {
  return cell + ": geometry check failed, " + std::to_string(v.size()) + " violation(s); first: " +
         (v.empty() ? std::string("none") : v.front().message);
}

}  // namespace urchin
