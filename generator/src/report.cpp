#include "report.hpp"

#include <iomanip>
#include <sstream>

std::string report_text(const Tech& t, const Result& r) {
  std::ostringstream o;
  const Layout& l = r.layout;
  o << "cell " << l.name << "\n";
  o << "width_um " << std::fixed << std::setprecision(3) << t.um(l.width) << "\n";
  o << "width_sites " << l.width / t.site << "\n";
  // rlimit is a count per solve (each placement, then the routing of each placement tried): used is their
  // total, of the rlimit of every solve begun.
  o << "rlimit_used " << r.rlimit_used << " of " << r.rlimit << "\n";
  o << "placements_tried " << r.attempts << "\n";
  int single = 0;
  for (auto& c : r.contacts) {
    o << "contacts " << c.net << " " << std::quoted(c.where) << " " << c.count << "\n";
    single += c.count == 1;
  }
  o << "single_contact_nodes " << single << "\n";
  int met = 0;
  for (auto& [what, ok] : r.soft) met += ok;
  o << "yield_rules_met " << met << " of " << r.soft.size() << "\n";
  for (auto& [what, ok] : r.soft) o << "yield " << (ok ? "met " : "missed ") << std::quoted(what) << "\n";
  return o.str();
}
