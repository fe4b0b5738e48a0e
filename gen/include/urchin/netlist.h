// The LVS reference netlist of a cell (CDL or SPICE written by xschem from its schematic,
// which sim/schgen.py writes from the cell's recipe): the generator takes devices, nets and
// parameters from it, nothing else.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace urchin {

struct Device {
  std::string name;                          // instance name as in the schematic (Q1, RL1 ...)
  std::string model;                         // kit device: npn13G2, rppd, rsil, ptap1 ...
  std::map<std::string, std::string> nets;  // terminal -> net (terminals named as the symbol's pins)
  std::map<std::string, double> params;      // SI units

  std::string net(const std::string& terminal) const;
  std::string footprint_spec() const;        // key into FootprintLib, e.g. "rppd:l=3.5u,w=0.5u"
  std::map<std::string, std::string> pcell_params() const;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  bool has_port(const std::string& p) const;
};

// Parse one .subckt by name; a missing cell, an unknown device or a malformed line
// throws Error naming the file and line.
Subckt read_subckt(const std::string& path, const std::string& cell);
// A cell built by composition (compose.cpp): its subcircuit instances are laid-out slices,
// placed side by side; its own primitive devices make one more slice, the glue.
struct ChildInstance {
  std::string name, cell;
  std::map<std::string, std::string> nets;  // child port -> net of the composite
};
struct Composite {
  std::string name;
  std::vector<std::string> ports;
  std::vector<ChildInstance> children;
  Subckt glue;  // the top level's own devices; ports: the nets they share with the rest
};
Composite read_composite(const std::string& path, const std::string& cell);

double spice_number(const std::string& text);  // "0.5u", "900e-9", "70.0n"

}  // namespace urchin
