// A z3 placement model: rectangles with variable edges, one constraint per physical fact,
// yield rules as soft constraints, solved with Optimize under a fixed rlimit and seed.
#pragma once
#include <z3++.h>

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "tech.hpp"

struct SolveError : std::runtime_error {
  explicit SolveError(const std::string& w, bool gave_up = false) : std::runtime_error(w), gave_up(gave_up) {}
  bool gave_up;  // out of rlimit, not proven impossible
};

struct VRect {
  std::string name, layer, net;  // net "" = none
  z3::expr x0, y0, x1, y1;
};

struct Soft {
  std::string what;  // e.g. "licon stack VGND/n: 2 contacts"
  z3::expr cond;
  int weight;
  bool met = false;
  bool tidy = false;  // ranked after the yield rules (wire length), not reported
};

class Model {
 public:
  Model(const Tech& t, unsigned rlimit, unsigned seed);
  z3::context& ctx() { return *c_; }
  z3::expr var(const std::string& name, long lo, long hi);
  z3::expr flag(const std::string& name) { return c_->bool_const(name.c_str()); }
  z3::expr k(long v) { return c_->int_val(static_cast<int64_t>(v)); }
  VRect& rect(const std::string& name, const std::string& layer, const std::string& net, long xlo,
              long xhi, long ylo, long yhi);

  void fact(const z3::expr& e, const std::string& why);  // hard constraint
  void soft(const z3::expr& e, const std::string& what, int weight);
  // A wire-length preference: ranked after every yield rule, left out of the report.
  void tidy(const z3::expr& e, int weight) { softs_.push_back({"", e, weight, false, true}); }
  void min_size(const VRect& r, long w);
  z3::expr apart(const VRect& a, const VRect& b, long s);  // a and b at least s apart
  // Spacing between every pair on `layer` of different nets; soft rule + one grid step.
  void space_layer(const std::string& layer, long s, const std::string& rule);
  void minimize(const z3::expr& e) { objectives_.push_back(e); }
  // Objectives ranked after the yield rules: tidiness, never at a yield rule's cost.
  void minimize_last(const z3::expr& e) { last_.push_back(e); }
  // Shortest li1 and poly: the sum of the half-perimeters of the variable shapes.
  void minimize_wire();

  // Facts too many to state up front, stated when a model breaks them: after each model
  // solve_descent asks `cuts` for the facts that model breaks, adds them as facts of reason `why` and
  // checks the same step again (its rlimit counts on); a model is kept only when `cuts` returns none.
  void lazy(std::function<std::vector<z3::expr>(const z3::model&)> cuts, const std::string& why) {
    lazy_ = std::move(cuts);
    lazy_why_ = why;
    fact(c_->bool_val(true), why);  // its tracking literal exists before the first check assumes them all
  }
  void solve();  // throws SolveError when unsat or out of rlimit
  // For large Boolean models: SAT first, then the yield rules (all at once, else one by one, kept when
  // z3 finds a layout), then the tidiness cost stepped down; each step under its own rlimit, the best
  // model found is kept (anytime, by counts).
  void solve_descent(unsigned step_rlimit);
  long value(const z3::expr& e);
  bool holds(const z3::expr& e);
  Rect value(const VRect& r);
  const std::vector<std::unique_ptr<VRect>>& rects() const { return rects_; }
  const std::vector<Soft>& softs() const { return softs_; }
  unsigned long rlimit_used() const { return rlimit_used_; }
  unsigned rlimit() const { return rlimit_; }

 private:
  const Tech& t_;
  std::unique_ptr<z3::context> c_;
  std::unique_ptr<z3::optimize> opt_;
  std::unique_ptr<z3::model> m_;
  std::vector<std::unique_ptr<VRect>> rects_;
  std::vector<Soft> softs_;
  std::vector<z3::expr> objectives_, last_;
  std::vector<std::string> facts_;  // one tracking literal per distinct reason, for unsat cores
  std::map<std::string, size_t> fact_id_;
  std::vector<z3::expr> fact_lit_;
  std::vector<z3::expr> asserted_;  // every hard formula, for solve_descent's plain solver
  std::function<std::vector<z3::expr>(const z3::model&)> lazy_;
  std::string lazy_why_;
  void add_(const z3::expr& e) { opt_->add(e); asserted_.push_back(e); }
  [[noreturn]] void unsat_(const z3::expr_vector& core);
  [[noreturn]] void gave_up_();
  unsigned rlimit_, seed_;
  unsigned long rlimit_used_ = 0;
};
