#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

namespace {
std::string upper(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

double number(const std::string& text, const std::string& where) {
  // CDL widths are in um (the kit's .option scale=1u); allow an explicit 'u' suffix too.
  std::string t = text;
  if (!t.empty() && (t.back() == 'u' || t.back() == 'U')) t.pop_back();
  char* end = nullptr;
  double v = std::strtod(t.c_str(), &end);
  if (t.empty() || *end != '\0' || v <= 0) throw NetlistError(where + ": bad value '" + text + "'");
  return v;
}
}  // namespace

bool Cell::has_pin(const std::string& p) const {
  return std::find(pins.begin(), pins.end(), p) != pins.end();
}

Cell read_cdl(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw NetlistError("schematic " + path + " cannot be read");
  // Join '+' continuation lines first.
  std::vector<std::pair<int, std::string>> lines;
  std::string raw;
  int n = 0;
  while (std::getline(in, raw)) {
    ++n;
    if (!raw.empty() && raw[0] == '+' && !lines.empty())
      lines.back().second += " " + raw.substr(1);
    else
      lines.push_back({n, raw});
  }
  Cell cell;
  bool inside = false, done = false;
  for (auto& [ln, text] : lines) {
    std::string where = path + ":" + std::to_string(ln);
    std::istringstream ls(text);
    std::string first;
    if (!(ls >> first) || first[0] == '*') continue;
    std::string key = upper(first);
    if (key == ".SUBCKT") {
      if (inside || done) throw NetlistError(where + ": one .SUBCKT per schematic file");
      if (!(ls >> cell.name)) throw NetlistError(where + ": .SUBCKT without a name");
      for (std::string p; ls >> p;) cell.pins.push_back(p);
      inside = true;
    } else if (key == ".ENDS") {
      inside = false;
      done = true;
    } else if (inside && (key[0] == 'X' || key[0] == 'M')) {
      std::vector<std::string> tok;
      for (std::string t; ls >> t;) tok.push_back(t);
      Fet f;
      f.name = first;
      std::vector<std::string> pos;
      for (auto& t : tok) {
        auto eq = t.find('=');
        if (eq == std::string::npos) { pos.push_back(t); continue; }
        std::string k = upper(t.substr(0, eq)), v = t.substr(eq + 1);
        if (k == "W") f.w_um = number(v, where);
        else if (k == "L") f.l_um = number(v, where);
        else if (k == "M" || k == "MULT") {
          double mv = number(v, where);
          if (mv != static_cast<int>(mv) || mv > 64) throw NetlistError(where + ": " + k + "=" + v + " is not a whole multiplier up to 64");
          f.m = static_cast<int>(mv);
        } else if (k == "NF") {
          if (number(v, where) != 1) throw NetlistError(where + ": NF=" + v + " is not supported (use m=, drawn as fingers)");
        }
      }
      if (pos.size() != 5) throw NetlistError(where + ": expected 'name d g s b model w= l='");
      f.drain = pos[0]; f.gate = pos[1]; f.source = pos[2]; f.bulk = pos[3]; f.model = pos[4];
      if (f.model != "sky130_fd_pr__nfet_01v8" && f.model != "sky130_fd_pr__pfet_01v8")
        throw NetlistError(where + ": model '" + f.model + "' is not one the generator draws");
      if (f.w_um == 0 || f.l_um == 0) throw NetlistError(where + ": device " + f.name + " needs w= and l=");
      cell.fets.push_back(f);
    } else if (inside) {
      throw NetlistError(where + ": line '" + first + "' is not a transistor");
    }
  }
  if (!done) throw NetlistError(path + ": no complete .SUBCKT ... .ENDS");
  return cell;
}
