#include "model.hpp"

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <stdexcept>

namespace {
unsigned long rlimit_count(const z3::stats& st) {
  for (unsigned i = 0; i < st.size(); ++i)
    if (st.key(i) == "rlimit count") return st.is_uint(i) ? st.uint_value(i) : static_cast<unsigned long>(st.double_value(i));
  return 0;
}
}  // namespace

Model::Model(const Tech& t, unsigned rlimit, unsigned seed) : t_(t), rlimit_(rlimit), seed_(seed) {
  z3::config cfg;
  cfg.set("model", true);
  c_ = std::make_unique<z3::context>(cfg);
  opt_ = std::make_unique<z3::optimize>(*c_);
}

z3::expr Model::var(const std::string& name, long lo, long hi) {
  z3::expr v = c_->int_const(name.c_str());
  add_(v >= k(lo) && v <= k(hi));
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

void Model::fact(const z3::expr& e, const std::string& why) {
  // Facts of one reason share a tracking literal, so an unsat cell names the clashing reasons and the
  // model stays the size of its facts.
  auto it = fact_id_.find(why);
  if (it == fact_id_.end()) {
    it = fact_id_.emplace(why, facts_.size()).first;
    facts_.push_back(why);
    fact_lit_.push_back(c_->bool_const(("fact" + std::to_string(it->second)).c_str()));
  }
  add_(z3::implies(fact_lit_[it->second], e));
}

void Model::soft(const z3::expr& e, const std::string& what, int weight) {
  softs_.push_back({what, e, weight});
}

void Model::min_size(const VRect& r, long w) {
  fact(r.x1 - r.x0 >= k(w) && r.y1 - r.y0 >= k(w), r.name + " width >= " + std::to_string(w));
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
  if (lazy_) throw std::logic_error("lazy facts are checked by solve_descent only");
  z3::params p(*c_);
  p.set("rlimit", rlimit_);
  p.set("random_seed", seed_);
  opt_->set(p);
  // Ordered objectives: hard size objectives first, then the yield rules by weight.
  for (auto& o : objectives_) opt_->minimize(o);
  for (bool tidy : {false, true})
    for (auto& s : softs_)
      if (s.tidy == tidy)
        Z3_optimize_assert_soft(*c_, *opt_, s.cond, std::to_string(s.weight).c_str(),
                                Z3_mk_string_symbol(*c_, tidy ? "tidy" : "yield"));
  for (auto& o : last_) opt_->minimize(o);
  z3::expr_vector lits(*c_);
  for (auto& l : fact_lit_) lits.push_back(l);
  z3::check_result res = opt_->check(lits);
  rlimit_used_ = rlimit_count(opt_->statistics());
  if (res == z3::unsat) unsat_(opt_->unsat_core());
  if (res == z3::unknown) gave_up_();
  m_ = std::make_unique<z3::model>(opt_->get_model());
  for (auto& s : softs_) s.met = m_->eval(s.cond, true).is_true();
}

long Model::value(const z3::expr& e) { return m_->eval(e, true).get_numeral_int64(); }

bool Model::holds(const z3::expr& e) { return m_->eval(e, true).is_true(); }

Rect Model::value(const VRect& r) { return {value(r.x0), value(r.y0), value(r.x1), value(r.y1)}; }

void Model::unsat_(const z3::expr_vector& core) {
  std::ostringstream why;
  why << "no layout satisfies the rules; clashing facts:";
  for (unsigned i = 0; i < core.size(); ++i) {
    std::string tag = core[i].to_string();
    if (tag.rfind("fact", 0) != 0) { why << "\n  - (" << tag << ")"; continue; }
    why << "\n  - " << facts_.at(std::stoul(tag.substr(4)));
  }
  throw SolveError(why.str());
}

void Model::gave_up_() {
  throw SolveError("z3 gave up within rlimit " + std::to_string(rlimit_) + " (raise --rlimit, or the cell is too hard)", true);
}

void Model::solve_descent(unsigned step_rlimit) {
  z3::solver s(*c_, "QF_FD");  // propositional: the SAT core, incremental under assumptions
  z3::params p(*c_);
  p.set("random_seed", seed_);
  s.set(p);
  for (auto& e : asserted_) s.add(e);
  unsigned long total = 0;
  // One check under `extra` assumptions and a fresh rlimit of its own.
  auto check = [&](const z3::expr* bound, unsigned limit, const z3::expr_vector* more = nullptr) {
    z3::expr_vector a(*c_);
    for (auto& l : fact_lit_) a.push_back(l);
    if (bound) a.push_back(*bound);
    if (more)
      for (unsigned i = 0; i < more->size(); ++i) a.push_back((*more)[i]);
    z3::params q(*c_);
    q.set("rlimit", limit);
    s.set(q);
    for (;;) {
      z3::check_result r = s.check(a);
      total = rlimit_count(s.statistics());
      if (r != z3::sat || !lazy_) return r;
      std::vector<z3::expr> cuts = lazy_(s.get_model());
      if (cuts.empty()) return r;
      if (std::getenv("SWALTGEN_DEBUG")) std::cerr << cuts.size() << " lazy fact(s) at " << total << "\n";
      if (total >= rlimit_) return z3::unknown;
      for (auto& e : cuts) {
        fact(e, lazy_why_);
        s.add(asserted_.back());
      }
    }
  };
  z3::check_result r = check(nullptr, rlimit_);
  rlimit_used_ = total;
  if (r == z3::unsat) unsat_(s.unsat_core());
  if (r == z3::unknown) gave_up_();
  m_ = std::make_unique<z3::model>(s.get_model());
  int nb = 0;
  // Tidiness: step the pseudo-Boolean cost below the best so far until a step fails (unsat, or out
  // of its rlimit): a satisfiable step is cheap and often jumps far, a failing one is paid once.
  auto descend = [&](const z3::expr_vector& lits, const std::vector<int>& w) {
    if (lits.empty()) return;
    auto score = [&]() {
      long v = 0;
      for (unsigned i = 0; i < lits.size(); ++i) v += m_->eval(lits[i], true).is_true() ? w[i] : 0;
      return v;
    };
    for (long best = score(); best > 0 && total < rlimit_; best = score()) {
      z3::expr b = c_->bool_const(("bound" + std::to_string(nb++)).c_str());
      s.add(z3::implies(b, z3::pble(lits, w.data(), static_cast<int>(best - 1))));
      z3::check_result rr = check(&b, step_rlimit);
      if (std::getenv("SWALTGEN_DEBUG")) std::cerr << "cost want " << best - 1 << " -> " << rr << " at " << total << "\n";
      if (rr != z3::sat) break;
      m_ = std::make_unique<z3::model>(s.get_model());
    }
  };
  z3::expr_vector y(*c_), cost(*c_);
  std::vector<int> wy, wc;
  for (auto& sf : softs_) {
    if (sf.tidy) { cost.push_back(!sf.cond); wc.push_back(sf.weight); }
    else { y.push_back(sf.cond); wy.push_back(sf.weight); }
  }
  if (!y.empty()) {
    // Yield rules, greedily: keep those the model meets, then try each missing one in turn (under
    // its own step rlimit) with all kept so far; keep it if z3 finds a layout.
    std::vector<z3::expr> sel;
    for (unsigned i = 0; i < y.size(); ++i) {
      sel.push_back(c_->bool_const(("yield" + std::to_string(i)).c_str()));
      s.add(z3::implies(sel.back(), y[i]));
    }
    std::vector<bool> kept(y.size());
    for (unsigned i = 0; i < y.size(); ++i) kept[i] = m_->eval(y[i], true).is_true();
    if (std::find(kept.begin(), kept.end(), false) != kept.end()) {  // first all of them at once
      z3::expr_vector a(*c_);
      for (auto& x : sel) a.push_back(x);
      z3::check_result rr = check(nullptr, 4 * step_rlimit, &a);
      if (std::getenv("SWALTGEN_DEBUG")) std::cerr << "yield all -> " << rr << " at " << total << "\n";
      if (rr == z3::sat) {
        m_ = std::make_unique<z3::model>(s.get_model());
        kept.assign(y.size(), true);
      }
    }
    for (unsigned i = 0; i < y.size() && total < rlimit_; ++i) {
      if (kept[i]) continue;
      z3::expr_vector a(*c_);
      for (unsigned j = 0; j < y.size(); ++j)
        if (kept[j] || j == i) a.push_back(sel[j]);
      z3::check_result rr = check(nullptr, step_rlimit, &a);
      if (std::getenv("SWALTGEN_DEBUG")) std::cerr << "yield " << i << " -> " << rr << " at " << total << "\n";
      if (rr != z3::sat) continue;
      m_ = std::make_unique<z3::model>(s.get_model());
      for (unsigned j = 0; j < y.size(); ++j) kept[j] = kept[j] || m_->eval(y[j], true).is_true();
    }
    for (unsigned j = 0; j < y.size(); ++j)
      if (kept[j]) s.add(y[j]);  // kept while the wires are shortened
  }
  descend(cost, wc);
  rlimit_used_ = total;
  for (auto& sf : softs_) sf.met = m_->eval(sf.cond, true).is_true();
}
