#include "model.hpp"

#include <sstream>

Model::Model(const Tech& t, unsigned rlimit, unsigned seed) : t_(t), rlimit_(rlimit), seed_(seed) {
  z3::config cfg;
  cfg.set("model", true);
  c_ = std::make_unique<z3::context>(cfg);
  opt_ = std::make_unique<z3::optimize>(*c_);
}

z3::expr Model::var(const std::string& name, long lo, long hi) {
  z3::expr v = c_->int_const(name.c_str());
  opt_->add(v >= k(lo) && v <= k(hi));
  return v;
}

VRect& Model::rect(const std::string& name, const std::string& layer, const std::string& net, long xlo,
                   long xhi, long ylo, long yhi) {
  rects_.push_back(std::make_unique<VRect>(VRect{name, layer, net, var(name + ".x0", xlo, xhi),
                                                 var(name + ".y0", ylo, yhi), var(name + ".x1", xlo, xhi),
                                                 var(name + ".y1", ylo, yhi)}));
  VRect& r = *rects_.back();
  fact(r.x1 > r.x0 && r.y1 > r.y0, name + " is a rectangle");
  return r;
}

VRect& Model::fixed(const std::string& name, const std::string& layer, const std::string& net, const Rect& r) {
  rects_.push_back(std::make_unique<VRect>(VRect{name, layer, net, k(r.x0), k(r.y0), k(r.x1), k(r.y1)}));
  return *rects_.back();
}

void Model::fact(const z3::expr& e, const std::string& why) {
  // Tracked by name, so an unsat cell says which facts clash.
  std::string tag = "f" + std::to_string(facts_.size());
  facts_.push_back(why);
  opt_->add(e, tag.c_str());
}

void Model::soft(const z3::expr& e, const std::string& what, int weight) {
  softs_.push_back({what, e, weight});
}

void Model::min_size(const VRect& r, long w) {
  fact(r.x1 - r.x0 >= k(w) && r.y1 - r.y0 >= k(w), r.name + " width >= " + std::to_string(w));
}

void Model::inside(const VRect& in, const VRect& out, long ex, long ey, const std::string& why) {
  fact(in.x0 - out.x0 >= k(ex) && out.x1 - in.x1 >= k(ex) && in.y0 - out.y0 >= k(ey) &&
           out.y1 - in.y1 >= k(ey),
       why);
}

void Model::connect(const VRect& a, const VRect& b, long ov, const std::string& why) {
  // Overlap by at least `ov` in both axes (a shared edge alone is not a connection for the width rule).
  fact(z3::min(a.x1, b.x1) - z3::max(a.x0, b.x0) >= k(ov) && z3::min(a.y1, b.y1) - z3::max(a.y0, b.y0) >= k(ov),
       why);
}

z3::expr Model::apart(const VRect& a, const VRect& b, long s) {
  return b.x0 - a.x1 >= k(s) || a.x0 - b.x1 >= k(s) || b.y0 - a.y1 >= k(s) || a.y0 - b.y1 >= k(s);
}

void Model::space_layer(const std::string& layer, long s, const std::string& rule) {
  std::vector<VRect*> on;
  for (auto& r : rects_)
    if (r->layer == layer) on.push_back(r.get());
  for (size_t i = 0; i < on.size(); ++i)
    for (size_t j = i + 1; j < on.size(); ++j) {
      if (on[i]->net == on[j]->net && !on[i]->net.empty()) continue;
      fact(apart(*on[i], *on[j], s), rule + ": " + on[i]->name + " to " + on[j]->name);
      soft(apart(*on[i], *on[j], s + 1),
           rule + "+grid " + on[i]->name + " / " + on[j]->name, 1);
    }
}

void Model::minimize_wire() {
  z3::expr sum = k(0);
  for (auto& r : rects_)
    if ((r->layer == "locali" || r->layer == "poly") && !r->x0.is_numeral())
      sum = sum + (r->x1 - r->x0) + (r->y1 - r->y0);
  minimize_last(sum);
}

void Model::solve() {
  z3::params p(*c_);
  p.set("rlimit", rlimit_);
  p.set("random_seed", seed_);
  opt_->set(p);
  // Ordered objectives: hard size objectives first, then the yield rules by weight.
  for (auto& o : objectives_) opt_->minimize(o);
  for (auto& s : softs_) opt_->add_soft(s.cond, s.weight);
  for (auto& o : last_) opt_->minimize(o);
  z3::check_result res = opt_->check();
  auto stats = opt_->statistics();
  for (unsigned i = 0; i < stats.size(); ++i)
    if (stats.key(i) == "rlimit count") rlimit_used_ = stats.is_uint(i) ? stats.uint_value(i) : static_cast<unsigned long>(stats.double_value(i));
  if (res == z3::unsat) {
    std::ostringstream why;
    why << "no layout satisfies the rules; clashing facts:";
    auto core = opt_->unsat_core();
    for (unsigned i = 0; i < core.size(); ++i) {
      std::string tag = core[i].to_string();
      size_t n = std::stoul(tag.substr(1));
      why << "\n  - " << facts_.at(n);
    }
    throw SolveError(why.str());
  }
  if (res == z3::unknown)
    throw SolveError("z3 gave up within rlimit " + std::to_string(rlimit_) + " (raise --rlimit, or the cell is too hard)");
  m_ = std::make_unique<z3::model>(opt_->get_model());
  for (auto& s : softs_) s.met = m_->eval(s.cond, true).is_true();
}

long Model::value(const z3::expr& e) { return m_->eval(e, true).get_numeral_int64(); }

Rect Model::value(const VRect& r) { return {value(r.x0), value(r.y0), value(r.x1), value(r.y1)}; }
