// Rectangles in grid units and the flat layout a cell generator fills.
#pragma once
#include <map>
#include <string>
#include <vector>

struct Rect {
  long x0, y0, x1, y1;
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  bool overlaps(const Rect& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
};

struct Label {
  std::string text, layer;
  Rect r;
  std::string klass, use;  // LEF-style: input/output/inout, signal/power/ground
  int port = 0;
  bool internal = false;  // names an inner node (no port): extraction and the contact count read it
};

struct Layout {
  std::string name;
  long width = 0, height = 0;
  std::map<std::string, std::vector<Rect>> layers;  // Magic layer name -> drawn rects (may overlap)
  std::vector<Label> labels;
  std::vector<std::pair<std::string, std::string>> properties;
  void add(const std::string& layer, const Rect& r) { layers[layer].push_back(r); }
};

// Area covered by `keep` and not by `cut`, as disjoint rectangles (merged into horizontal strips,
// then stacked vertically where they match).
std::vector<Rect> subtract(const std::vector<Rect>& keep, const std::vector<Rect>& cut);
