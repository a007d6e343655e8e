// swaltgen: CDL written as source schematic in, Magic .mag layout and yield report out.
//   swaltgen --rules FILE --cdl FILE --out DIR [--rlimit N] [--seed N]
// A cell with no devices is drawn as a tap cell. Nothing is written unless the cell is solved.
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "cellgen.hpp"
#include "magic_writer.hpp"
#include "model.hpp"
#include "report.hpp"

namespace fs = std::filesystem;

static void write_atomic(const fs::path& path, const std::string& text) {
  // Write beside, then rename: a failed run never leaves half a file.
  fs::path tmp = path;
  tmp += ".tmp";
  {
    std::ofstream f(tmp);
    f << text;
    if (!f) throw std::runtime_error("cannot write " + tmp.string());
  }
  fs::rename(tmp, path);
}

int main(int argc, char** argv) {
  std::string rules, cdl, out;
  GenOptions opt;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    auto next = [&]() -> std::string {
      if (i + 1 >= argc) throw std::runtime_error(a + " needs a value");
      return argv[++i];
    };
    try {
      if (a == "--rules") rules = next();
      else if (a == "--cdl") cdl = next();
      else if (a == "--out") out = next();
      else if (a == "--rlimit") opt.rlimit = std::stoul(next());
      else if (a == "--seed") opt.seed = std::stoul(next());
      else throw std::runtime_error("unknown option " + a);
    } catch (std::exception& e) {
      std::cerr << "swaltgen: " << e.what() << "\n";
      return 2;
    }
  }
  if (rules.empty() || cdl.empty() || out.empty()) {
    std::cerr << "usage: swaltgen --rules FILE --cdl FILE --out DIR [--rlimit N] [--seed N]\n";
    return 2;
  }
  try {
    Tech t = Tech::load(rules);
    Cell c = read_cdl(cdl);
    Result r = c.fets.empty() ? make_tap_cell(t, c, opt)
               : drawn_in_parts(c) ? make_parted_cell(t, c, opt)
                                   : make_logic_cell(t, c, opt);
    // Ports numbered in schematic pin order, as LEF and LVS see them.
    for (auto& lb : r.layout.labels) {
      if (lb.internal) continue;
      for (size_t i = 0; i < c.pins.size(); ++i)
        if (c.pins[i] == lb.text) lb.port = static_cast<int>(i + 1);
      if (lb.port == 0) throw NetlistError(c.name + ": label " + lb.text + " is not a pin of the schematic");
    }
    std::string mag = magic_text(r.layout), rep = report_text(t, r);
    fs::create_directories(out);
    write_atomic(fs::path(out) / (c.name + ".mag"), mag);
    write_atomic(fs::path(out) / (c.name + ".report"), rep);
    std::cout << rep;
  } catch (TechError& e) {
    std::cerr << "swaltgen: broken rule table: " << e.what() << "\n";
    return 1;
  } catch (NetlistError& e) {
    std::cerr << "swaltgen: schematic: " << e.what() << "\n";
    return 1;
  } catch (SolveError& e) {
    std::cerr << "swaltgen: " << cdl << ": unsatisfiable cell: " << e.what() << "\n";
    return 1;
  } catch (std::exception& e) {
    std::cerr << "swaltgen: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
