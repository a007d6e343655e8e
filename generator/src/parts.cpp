// Cells of many nets drawn in parts. One z3 routing of a whole row grows with its nets: a ring of five
// inverting stages (8 signal nets) was not routed within 800M rlimit (a session's scratch run), while every
// cell of up to 6 signal nets routes within the default 80M. Such a cell is split into its channel-connected groups (devices
// joined by diffusion nodes other than the rails), packed in schematic order into parts of at most
// kPartFingers fingers a row; each part is placed and routed as a cell of its own, whose pins are the
// cell's pins and the nets it shares with other parts. The parts abut in schematic order (every cell of
// the template abuts every other), and the nets between parts are joined on met2 over the row, from a
// stack mcon, met1, via1, met2 on each part's access point of that net (the part's router keeps cell met1
// clear of that point, for the block router's via). Cells of up to kWholeNets nets are drawn whole, as
// before, so the cells already drawn keep their layouts.
#include <algorithm>
#include <functional>
#include <map>
#include <numeric>
#include <queue>
#include <set>
#include <tuple>

#include "cellgen.hpp"
#include "magic_writer.hpp"
#include "model.hpp"
#include <cstdlib>
#include <fstream>

namespace {
const int kWholeNets = 6;
const int kPartFingers = 4;

bool rail(const std::string& n) { return n == "VGND" || n == "VPWR" || n == "VPB" || n == "VNB"; }

std::set<std::string> signal_nets(const Cell& c) {
  std::set<std::string> s;
  for (auto& f : c.fets)
    for (auto* n : {&f.gate, &f.drain, &f.source})
      if (!rail(*n)) s.insert(*n);
  return s;
}

// Channel-connected groups in schematic order (a group's place is that of its first device).
std::vector<std::vector<int>> groups(const Cell& c) {
  const int n = static_cast<int>(c.fets.size());
  std::vector<int> up(n);
  std::iota(up.begin(), up.end(), 0);
  std::function<int(int)> root = [&](int i) { return up[i] == i ? i : up[i] = root(up[i]); };
  std::map<std::string, int> first;
  for (int i = 0; i < n; ++i)
    for (auto* d : {&c.fets[i].drain, &c.fets[i].source}) {
      if (rail(*d)) continue;
      auto it = first.find(*d);
      if (it == first.end()) first[*d] = i;
      else up[root(i)] = root(it->second);
    }
  std::map<int, std::vector<int>> by_root;
  std::vector<int> order;
  for (int i = 0; i < n; ++i) {
    int r = root(i);
    if (!by_root.count(r)) order.push_back(r);
    by_root[r].push_back(i);
  }
  std::vector<std::vector<int>> out;
  for (int r : order) out.push_back(by_root[r]);
  return out;
}

struct Part {
  Cell cell;
  Result res;
  long x = 0;  // left edge in the whole cell
};

// Met2 over the row: vertices on the site tracks (x) and the inner tracks (y); each vertex and edge
// carries one net. Nets are joined one at a time, the shortest span first, each as a tree grown by
// shortest paths (a bend costs one more step) from the terminals reached to the next.
struct Met2 {
  int I, J;                         // columns (site tracks), rows (tracks 1 .. J)
  std::vector<int> owner;           // per vertex, -1 free
  std::vector<char> pad;            // per vertex: a via stack
  std::vector<std::pair<int, int>> edges;  // (vertex, vertex) of wires, each with its net
  std::vector<int> edge_net;
  int v(int i, int j) const { return i * J + j; }
};
}  // namespace

bool drawn_in_parts(const Cell& c) { return static_cast<int>(signal_nets(c).size()) > kWholeNets; }

Result make_parted_cell(const Tech& t, const Cell& c, const GenOptions& o) {
  // ---- parts: groups packed in schematic order
  std::vector<std::vector<int>> parts_fets;
  int pn = 0, pp = 0;
  for (auto& g : groups(c)) {
    int gn = 0, gp = 0;
    for (int i : g) (c.fets[i].is_p() ? gp : gn) += c.fets[i].m;
    if (parts_fets.empty() || pn + gn > kPartFingers || pp + gp > kPartFingers) {
      parts_fets.emplace_back();
      pn = pp = 0;
    }
    parts_fets.back().insert(parts_fets.back().end(), g.begin(), g.end());
    pn += gn;
    pp += gp;
  }
  if (parts_fets.size() < 2)
    throw SolveError(c.name + ": drawn in parts (more than " + std::to_string(kWholeNets) +
                     " signal nets), but its devices form one channel-connected group of more than " +
                     std::to_string(kPartFingers) + " fingers a row");
  // Nets each part uses; a net of two or more parts, or a pin of the cell, is a pin of the part.
  std::vector<std::set<std::string>> used(parts_fets.size());
  for (size_t k = 0; k < parts_fets.size(); ++k)
    for (int i : parts_fets[k])
      for (auto* n : {&c.fets[i].gate, &c.fets[i].drain, &c.fets[i].source}) used[k].insert(*n);
  std::vector<Part> parts(parts_fets.size());
  long x = 0;
  for (size_t k = 0; k < parts_fets.size(); ++k) {
    Part& P = parts[k];
    P.cell.name = c.name + "_part" + std::to_string(k);
    for (int i : parts_fets[k]) {
      P.cell.fets.push_back(c.fets[i]);
      for (auto* n : {&c.fets[i].gate, &c.fets[i].drain, &c.fets[i].source}) {
        if (rail(*n) || P.cell.has_pin(*n)) continue;
        bool shared = c.has_pin(*n);
        for (size_t q = 0; q < parts.size(); ++q) shared |= q != k && used[q].count(*n);
        if (shared) P.cell.pins.push_back(*n);
      }
    }
    for (const char* r : {"VGND", "VNB", "VPB", "VPWR"}) P.cell.pins.push_back(r);
    try {
      GenOptions po = o;
      po.pin_pad = t.via1 / 2 + t.m1_encl_via1_1;
      P.res = make_logic_cell(t, P.cell, po);
    } catch (SolveError& e) {
      throw SolveError("part " + std::to_string(k) + " (" + std::to_string(P.cell.fets.size()) + " devices from " +
                       P.cell.fets.front().name + "): " + e.what());
    }
    if (const char* dir = std::getenv("SWALTGEN_PARTS"))  // a part as drawn, to read apart (debugging)
      std::ofstream(std::string(dir) + "/" + P.cell.name + ".mag") << magic_text(P.res.layout);
    P.x = x;
    x += P.res.layout.width;
  }

  Result res;
  Layout& l = res.layout;
  l.name = c.name;
  l.height = t.height;
  l.width = x;
  // ---- the parts' shapes, shifted; their labels: the cell's pins once as ports, other nets once inside
  std::map<std::string, std::vector<std::pair<long, long>>> access;  // net -> each part's access point
  std::set<std::string> labelled;
  for (auto& P : parts) {
    for (auto& [layer, rects] : P.res.layout.layers)
      for (auto r : rects) l.add(layer, {r.x0 + P.x, r.y0, r.x1 + P.x, r.y1});
    for (auto lb : P.res.layout.labels) {
      if (rail(lb.text)) continue;
      lb.r = {lb.r.x0 + P.x, lb.r.y0, lb.r.x1 + P.x, lb.r.y1};
      if (!lb.internal) access[lb.text].push_back({(lb.r.x0 + lb.r.x1) / 2, (lb.r.y0 + lb.r.y1) / 2});
      if (labelled.count(lb.text)) continue;
      labelled.insert(lb.text);
      lb.internal = !c.has_pin(lb.text);
      if (!lb.internal) {
        bool drives = std::any_of(c.fets.begin(), c.fets.end(),
                                  [&](const Fet& f) { return f.drain == lb.text || f.source == lb.text; });
        lb.klass = drives ? "output" : "input";
      }
      l.labels.push_back(lb);
    }
    for (auto& cc : P.res.contacts) {
      auto it = std::find_if(res.contacts.begin(), res.contacts.end(),
                             [&](const ContactCount& q) { return q.net == cc.net && q.where == cc.where; });
      if (it == res.contacts.end()) res.contacts.push_back(cc);
      else it->count += cc.count;
    }
    for (auto& [what, ok] : P.res.soft) res.soft.push_back({P.cell.name + ": " + what, ok});
    res.rlimit_used += P.res.rlimit_used;
    res.rlimit += P.res.rlimit;
    res.attempts += P.res.attempts;
  }
  res.attempts -= 1;
  // Ports in the schematic's pin order, then the inner nodes: a row's extraction numbers the ports of the
  // cell in the order its labels are written.
  auto rank = [&](const Label& lb) {
    auto it = std::find(c.pins.begin(), c.pins.end(), lb.text);
    return lb.internal ? c.pins.size() : static_cast<size_t>(it - c.pins.begin());
  };
  std::stable_sort(l.labels.begin(), l.labels.end(), [&](const Label& a, const Label& b) { return rank(a) < rank(b); });

  // ---- met2 between the parts
  Met2 g;
  g.I = static_cast<int>(l.width / t.track_pitch_x);
  const int T = static_cast<int>(t.height / t.track_pitch_y);
  g.J = T;  // rows 1 .. T-2 are used: a pad on row 0 or T-1 would face the mirrored row's pad across the edge
  g.owner.assign(g.I * g.J, -1);
  g.pad.assign(g.I * g.J, 0);
  auto col = [&](long xx) { return static_cast<int>((xx - t.track_offset_x) / t.track_pitch_x); };
  auto row = [&](long yy) { return static_cast<int>((yy - t.track_offset_y) / t.track_pitch_y); };
  struct Net { std::string name; std::vector<int> term; long span; };
  std::vector<Net> nets;
  for (auto& [name, pts] : access) {
    if (pts.size() < 2) continue;
    Net n{name, {}, 0};
    long lo = pts[0].first, hi = lo;
    for (auto [px, py] : pts) {
      int i = col(px), j = row(py);
      if (px != t.track_offset_x + i * t.track_pitch_x || py != t.track_offset_y + j * t.track_pitch_y || j < 1 || j > T - 2)
        throw SolveError(c.name + ": access point of " + name + " off the met2 grid");
      n.term.push_back(g.v(i, j));
      lo = std::min(lo, px);
      hi = std::max(hi, px);
    }
    n.span = hi - lo;
    nets.push_back(n);
  }
  std::sort(nets.begin(), nets.end(), [](const Net& a, const Net& b) { return std::tie(a.span, a.name) < std::tie(b.span, b.name); });
  for (size_t k = 0; k < nets.size(); ++k)
    for (int v : nets[k].term) {
      if (g.owner[v] != -1) throw SolveError(c.name + ": two nets' access points on one met2 vertex");
      g.owner[v] = static_cast<int>(k);
      g.pad[v] = 1;
    }
  // Two pads on neighbouring rows of one column are m2.2 apart by less than the rule: the parts' routers
  // keep pads of one part apart, and parts do not share columns.
  for (int i = 0; i < g.I; ++i)
    for (int j = 1; j + 1 < T - 1; ++j)
      if (g.pad[g.v(i, j)] && g.pad[g.v(i, j + 1)]) throw SolveError(c.name + ": two access points on neighbouring tracks of one column");
  for (size_t k = 0; k < nets.size(); ++k) {
    const int me = static_cast<int>(k);
    std::set<int> tree{nets[k].term[0]};
    for (size_t q = 1; q < nets[k].term.size(); ++q) {
      int goal = nets[k].term[q];
      if (tree.count(goal)) continue;
      // Dijkstra over (vertex, direction): a step costs 2, a bend 1 more.
      const int D = 3;  // 0 none, 1 horizontal, 2 vertical
      std::vector<long> dist(g.I * g.J * D, 1L << 40);
      std::vector<int> from(g.I * g.J * D, -1);
      using QE = std::pair<long, int>;
      std::priority_queue<QE, std::vector<QE>, std::greater<QE>> pq;
      for (int v : tree) { dist[v * D] = 0; pq.push({0, v * D}); }
      int reached = -1;
      while (!pq.empty()) {
        auto [d, s] = pq.top();
        pq.pop();
        if (d != dist[s]) continue;
        int v = s / D, dir = s % D;
        if (v == goal) { reached = s; break; }
        int i = v / g.J, j = v % g.J;
        const int di[4] = {1, -1, 0, 0}, dj[4] = {0, 0, 1, -1};
        for (int e = 0; e < 4; ++e) {
          int ni = i + di[e], nj = j + dj[e];
          if (ni < 0 || ni >= g.I || nj < 1 || nj > T - 2) continue;
          int nv = g.v(ni, nj);
          if (g.owner[nv] != -1 && g.owner[nv] != me) continue;
          int ndir = e < 2 ? 1 : 2;
          long nd = d + 2 + (dir && dir != ndir ? 1 : 0);
          int ns = nv * D + ndir;
          if (nd < dist[ns]) { dist[ns] = nd; from[ns] = s; pq.push({nd, ns}); }
        }
      }
      if (reached < 0)
        throw SolveError(c.name + ": met2 between parts: net " + nets[k].name + " finds no path between its parts' access points");
      for (int s = reached; from[s] != -1; s = from[s]) {
        int a = s / D, b = from[s] / D;
        g.owner[a] = g.owner[b] = me;
        tree.insert(a);
        tree.insert(b);
        g.edges.push_back({std::min(a, b), std::max(a, b)});
        g.edge_net.push_back(me);
      }
      tree.insert(goal);
    }
  }
  // ---- draw: wires of met2.width on the grid; at each access point mcon, met1, via1 and met2 pads
  const long hw = t.m2_w / 2;
  auto X = [&](int v) { return t.track_offset_x + (v / g.J) * t.track_pitch_x; };
  auto Y = [&](int v) { return t.track_offset_y + (v % g.J) * t.track_pitch_y; };
  for (auto [a, b] : g.edges) l.add("metal2", {X(a) - hw, Y(a) - hw, X(b) + hw, Y(b) + hw});
  // Magic draws via1 as the cut with via.4a around it; met1 and met2 add the rest of via.5a / m2.5 on the
  // left and right: up and down, a met1 pad must keep m1.2 from the part's wires on the next tracks, and
  // a met2 pad from the met2 wires there. The parts' routers kept their met1 clear of this pad in x.
  const long via = t.via1 / 2 + t.m1_encl_via1;
  const long m1x = std::max(t.via1 / 2 + t.m1_encl_via1_1, t.mcon / 2 + t.m1_encl1),
             m1y = std::max(via, t.mcon / 2 + t.m1_encl);
  const long m2x = t.via1 / 2 + t.m2_encl_via1_1, m2y = t.via1 / 2 + t.m2_encl_via1;
  for (int v = 0; v < g.I * g.J; ++v) {
    if (!g.pad[v]) continue;
    long px = X(v), py = Y(v);
    l.add("viali", {px - t.mcon / 2, py - t.mcon / 2, px - t.mcon / 2 + t.mcon, py - t.mcon / 2 + t.mcon});
    l.add("metal1", {px - m1x, py - m1y, px + m1x, py + m1y});
    l.add("via1", {px - via, py - via, px + via, py + via});
    l.add("metal2", {px - m2x, py - m2y, px + m2x, py + m2y});
  }
  add_template(t, l, true);
  return res;
}
