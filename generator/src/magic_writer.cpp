#include "magic_writer.hpp"

#include <sstream>

namespace {
// Magic keeps one tile type per point of a plane: a contact owns its square on both the
// diffusion (active) and li1 planes, a transistor owns the gate area. Each layer is written
// minus the layers listed after it, so no tile is lost to a later, overlapping one.
const std::vector<std::pair<std::string, std::vector<std::string>>> kOrder = {
    {"nwell", {}},
    {"pwell", {}},
    {"ndiff", {"scnmos", "ndiffc"}},
    {"pdiff", {"scpmos", "pdiffc"}},
    {"psubdiff", {"psubdiffcont"}},
    {"nsubdiff", {"nsubdiffcont"}},
    {"poly", {"scnmos", "scpmos", "polycont"}},
    {"scnmos", {}},
    {"scpmos", {}},
    {"ndiffc", {}},
    {"pdiffc", {}},
    {"psubdiffcont", {}},
    {"nsubdiffcont", {}},
    {"polycont", {}},
    {"locali", {"ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali"}},
    {"viali", {}},
    {"metal1", {"viali", "via1"}},
    {"via1", {}},
    {"metal2", {"via1"}},
};
}  // namespace

std::string magic_text(const Layout& l) {
  std::ostringstream o;
  o << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
  for (auto& [layer, cuts] : kOrder) {
    auto it = l.layers.find(layer);
    if (it == l.layers.end() || it->second.empty()) continue;
    std::vector<Rect> cut;
    for (auto& c : cuts) {
      auto ci = l.layers.find(c);
      if (ci != l.layers.end()) cut.insert(cut.end(), ci->second.begin(), ci->second.end());
    }
    auto rects = subtract(it->second, cut);
    if (rects.empty()) continue;
    o << "<< " << layer << " >>\n";
    for (auto& r : rects) o << "rect " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1 << "\n";
  }
  for (auto& [layer, rects] : l.layers) {
    bool known = false;
    for (auto& k : kOrder) known |= k.first == layer;
    if (!known) throw std::runtime_error("magic writer: layer '" + layer + "' has no place in the plane order");
  }
  if (!l.labels.empty()) {
    o << "<< labels >>\n";
    for (auto& lb : l.labels) {
      o << "flabel " << lb.layer << " " << lb.r.x0 << " " << lb.r.y0 << " " << lb.r.x1 << " " << lb.r.y1
        << " 0 FreeSans 80 0 0 0 " << lb.text << "\n";
      if (lb.internal) continue;
      o << "port " << lb.port << " nsew " << lb.use << " " << lb.klass << "\n";
    }
  }
  o << "<< properties >>\n";
  for (auto& [k, v] : l.properties) o << "string " << k << " " << v << "\n";
  o << "<< end >>\n";
  return o.str();
}
