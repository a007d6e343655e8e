// A cell's schematic written as source, read from CDL (one .SUBCKT with X/M transistor lines).
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

struct NetlistError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Fet {
  std::string name, drain, gate, source, bulk, model;
  double w_um = 0, l_um = 0;
  int m = 1;  // multiplier: drawn as m fingers
  bool is_p() const { return model.find("pfet") != std::string::npos; }
};

struct Cell {
  std::string name;
  std::vector<std::string> pins;
  std::vector<Fet> fets;
  bool has_pin(const std::string& p) const;
};

Cell read_cdl(const std::string& path);
