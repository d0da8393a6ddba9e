#include "report/results.h"

#include "files.h"

namespace kaptra::report {

void write_corner_results(const fs::path& build_dir, const std::string& corner, const std::string& markdown,
                          const std::string& csv) {
    files::write(build_dir / "results" / corner / "report.md", markdown);
    files::write(build_dir / "results" / corner / "arcs.csv", csv);
}

void write_committed_report(const fs::path& dir, const std::string& corner, const std::string& markdown) {
    files::write(dir / (corner + ".md"), markdown);
}

}  // namespace kaptra::report
