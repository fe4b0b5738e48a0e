// The netlist reader: devices, nets and parameters from xschem CDL; clear errors on bad input.
#include <cstdio>
#include <string>

#include "urchin/error.h"
#include "urchin/netlist.h"

using namespace urchin;

static int failures = 0;

static void expect(bool ok, const std::string& what) {
  std::printf("%s: %s\n", ok ? "ok  " : "FAIL", what.c_str());
  if (!ok) ++failures;
}

static std::string error_of(const std::string& path, const std::string& cell) {
  try {
    read_subckt(path, cell);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

int main(int argc, char** argv) {
  if (argc != 2) return 2;
  std::string dir = argv[1];
  Subckt sc = read_subckt(dir + "/good.cdl", "pair");
  expect(sc.ports.size() == 5 && sc.ports[0] == "A", "ports read in order");
  expect(sc.devices.size() == 3, "three devices");
  expect(sc.devices[0].name == "Q1" && sc.devices[0].model == "npn13G2" && sc.devices[0].net("E") == "T",
         "npn terminals by the symbol's pin order");
  expect(sc.devices[1].model == "rppd" && sc.devices[1].footprint_spec() == "rppd:l=3.5u,w=0.5u",
         "rppd parameters in kit form, continuation line joined");
  expect(std::abs(spice_number("70.0n") - 70e-9) < 1e-15 && std::abs(spice_number("2meg") - 2e6) < 1e-6,
         "SPICE number suffixes");
  expect(error_of(dir + "/good.cdl", "nosuch").find("no .subckt nosuch") != std::string::npos, "missing cell named");
  expect(error_of(dir + "/malformed.cdl", "bad").find("malformed.cdl:3") != std::string::npos, "malformed line located");
  expect(error_of(dir + "/none.cdl", "x").find("cannot read") != std::string::npos, "missing file reported");
  std::printf("%d failed\n", failures);
  return failures ? 1 : 0;
}
