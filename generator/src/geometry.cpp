#include "geometry.hpp"

#include <algorithm>
#include <set>

std::vector<Rect> subtract(const std::vector<Rect>& keep, const std::vector<Rect>& cut) {
  std::set<long> xs, ys;
  for (auto* v : {&keep, &cut})
    for (auto& r : *v) {
      xs.insert(r.x0); xs.insert(r.x1); ys.insert(r.y0); ys.insert(r.y1);
    }
  std::vector<long> X(xs.begin(), xs.end()), Y(ys.begin(), ys.end());
  auto inside = [](const std::vector<Rect>& v, long x, long y) {
    for (auto& r : v)
      if (r.x0 <= x && x < r.x1 && r.y0 <= y && y < r.y1) return true;
    return false;
  };
  // Row strips on the compressed grid, then merge equal strips of adjacent rows.
  std::vector<Rect> strips;
  for (size_t j = 0; j + 1 < Y.size(); ++j) {
    long x_start = 0;
    bool open = false;
    for (size_t i = 0; i + 1 < X.size(); ++i) {
      bool on = inside(keep, X[i], Y[j]) && !inside(cut, X[i], Y[j]);
      if (on && !open) { x_start = X[i]; open = true; }
      if (!on && open) { strips.push_back({x_start, Y[j], X[i], Y[j + 1]}); open = false; }
    }
    if (open) strips.push_back({x_start, Y[j], X.back(), Y[j + 1]});
  }
  std::vector<Rect> out;
  for (auto& s : strips) {
    bool merged = false;
    for (auto& o : out)
      if (o.x0 == s.x0 && o.x1 == s.x1 && o.y1 == s.y0) { o.y1 = s.y1; merged = true; break; }
    if (!merged) out.push_back(s);
  }
  std::sort(out.begin(), out.end(), [](const Rect& a, const Rect& b) {
    return a.y0 != b.y0 ? a.y0 < b.y0 : a.x0 < b.x0;
  });
  return out;
}
