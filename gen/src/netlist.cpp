#include "urchin/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "urchin/error.h"

namespace urchin {
namespace {

// Terminal names per kit device, in the order of the xschem symbol's pin list.
const std::map<std::string, std::vector<std::string>>& terminal_order() {
  static const std::map<std::string, std::vector<std::string>> order = {
      {"npn13G2", {"C", "B", "E", "S"}}, {"rppd", {"P", "M"}},  {"rsil", {"P", "M"}},
      {"ptap1", {"P", "M"}},             {"ntap1", {"P", "M"}}, {"cap_cmim", {"c0", "c1"}},
      {"dantenna", {"d0", "d1"}}};
  return order;
}

std::string canonical_model(std::string m) {
  if (m.size() > 2 && m.front() == '$' && m[1] == '[') m = m.substr(2, m.size() - 3);  // $[rppd]
  if (m.rfind("res_", 0) == 0) m = m.substr(4);
  return m;
}

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

std::string um_text(double si) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.3f", si * 1e6);
  std::string s(buf);
  while (s.back() == '0') s.pop_back();
  if (s.back() == '.') s.pop_back();
  return s + "u";
}

}  // namespace

double spice_number(const std::string& text) {
  std::size_t used = 0;
  double v = 0;
  try {
    v = std::stod(text, &used);
  } catch (const std::exception&) {
    throw Error("not a number: '" + text + "'");
  }
  std::string suffix = lower(text.substr(used));
  static const std::vector<std::pair<std::string, double>> scale = {
      {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
      {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
  for (const auto& s : scale)
    if (suffix.rfind(s.first, 0) == 0) return v * s.second;
  if (!suffix.empty()) throw Error("not a number: '" + text + "'");
  return v;
}

std::string Device::net(const std::string& terminal) const {
  auto it = nets.find(terminal);
  if (it == nets.end()) throw Error(name + " (" + model + ") has no terminal " + terminal);
  return it->second;
}

std::map<std::string, std::string> Device::pcell_params() const {
  std::map<std::string, std::string> p;
  auto get = [&](const char* k) { return params.count(k) ? params.at(k) : 0.0; };
  if (model == "npn13G2") {
    double nx = params.count("Nx") ? get("Nx") : (params.count("m") ? get("m") : 1.0);
    p["Nx"] = std::to_string(static_cast<int>(std::lround(nx)));
  } else if (model == "rppd" || model == "rsil") {
    p["w"] = um_text(get("w"));
    p["l"] = um_text(get("l"));
  }
  return p;
}

std::string Device::footprint_spec() const {
  std::string s = model + ":";
  bool first = true;
  for (const auto& kv : pcell_params()) {
    s += (first ? "" : ",") + kv.first + "=" + kv.second;
    first = false;
  }
  return s;
}

bool Subckt::has_port(const std::string& p) const {
  return std::find(ports.begin(), ports.end(), p) != ports.end();
}

Subckt read_subckt(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read netlist " + path);
  // Join continuation lines first, remembering where each logical line started.
  std::vector<std::pair<int, std::string>> lines;
  std::string raw;
  for (int no = 1; std::getline(in, raw); ++no) {
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    if (!raw.empty() && raw[0] == '+' && !lines.empty())
      lines.back().second += " " + raw.substr(1);
    else
      lines.emplace_back(no, raw);
  }
  Subckt sc;
  bool inside = false, found = false;
  for (const auto& [no, line] : lines) {
    std::istringstream ss(line);
    std::vector<std::string> tok;
    for (std::string t; ss >> t;) tok.push_back(t);
    if (tok.empty() || tok[0][0] == '*') continue;
    std::string head = lower(tok[0]);
    auto where = [&, no = no]() { return path + ":" + std::to_string(no); };
    if (head == ".subckt") {
      if (tok.size() < 2) throw Error(where() + ": .subckt without a name");
      inside = tok[1] == cell;
      if (inside) {
        found = true;
        sc.name = cell;
        for (std::size_t i = 2; i < tok.size() && tok[i].find('=') == std::string::npos; ++i)
          sc.ports.push_back(tok[i]);
      }
      continue;
    }
    if (!inside) continue;
    if (head == ".ends") break;
    if (head[0] == '.') continue;
    // Device line: name nets... model [value] params...; the model is the first known name.
    Device d;
    d.name = tok[0];
    std::size_t mi = 1;
    while (mi < tok.size() && !terminal_order().count(canonical_model(tok[mi]))) ++mi;
    if (mi == tok.size())
      throw Error(where() + ": " + tok[0] + " uses no device this library places (hierarchical or unknown)");
    d.model = canonical_model(tok[mi]);
    // The nets come first; a resistor's value and $SUB=... may follow them before the model.
    const auto& order = terminal_order().at(d.model);
    std::vector<std::string> nets;
    for (std::size_t i = 1; i < mi; ++i) {
      if (tok[i].find('=') != std::string::npos) break;
      bool value = std::isdigit(static_cast<unsigned char>(tok[i][0])) && nets.size() == order.size();
      if (!value) nets.push_back(tok[i]);
    }
    if (nets.size() != order.size())
      throw Error(where() + ": " + d.name + " has " + std::to_string(nets.size()) + " nets, " +
                  d.model + " needs " + std::to_string(order.size()));
    for (std::size_t i = 0; i < order.size(); ++i) d.nets[order[i]] = nets[i];
    for (std::size_t i = 1; i < tok.size(); ++i) {
      auto eq = tok[i].find('=');
      if (eq == std::string::npos || tok[i][0] == '$') continue;
      std::string key = tok[i].substr(0, eq), val = tok[i].substr(eq + 1);
      try {
        d.params[key] = spice_number(val);
      } catch (const Error&) {
        // Non-numeric parameters (expressions) are not geometry: ignore them.
      }
    }
    // xschem's CDL names npn instances "QQ1", resistors "RR1": strip the doubled letter.
    if (d.name.size() > 2 && std::toupper(d.name[0]) == std::toupper(d.name[1])) d.name = d.name.substr(1);
    sc.devices.push_back(d);
  }
  if (!found) throw Error("netlist " + path + " has no .subckt " + cell);
  if (sc.devices.empty()) throw Error("netlist " + path + ": .subckt " + cell + " has no devices");
  return sc;
}

}  // namespace urchin
