#include "bench/kit_tables.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <sstream>

#include "bench/bench.h"
#include "error.h"
#include "files.h"
#include "kit/paths.h"
#include "text.h"

namespace kaptra::bench {

namespace {

double relative_error(double simulated, double table, const std::string& what) {
    if (!(table > 0)) throw Error(what + ": the kit's table gives " + text::number(table) + ", not a positive value");
    return (simulated - table) / table;
}

const kit::LibertyTables& holding(const std::vector<kit::LibertyTables>& tables, const std::string& cell,
                                  const std::string& where) {
    for (const auto& library : tables)
        if (library.has_cell(cell)) return library;
    std::vector<std::string> sources;
    for (const auto& library : tables) sources.push_back(library.source());
    throw Error(where + ": cell " + cell + " is in none of the Liberty files of kit.liberty_tables (" +
                text::join(sources, ", ") + ")");
}

}  // namespace

double DriverArc::delay_error() const { return relative_error(simulated.delay, table_delay.value, name() + " delay"); }

double DriverArc::transition_error() const {
    return relative_error(simulated.transition, table_transition.value, name() + " transition");
}

std::string DriverArc::name() const {
    return net->name + " " + net->driver.cell + " " + net->driver.input + " " + spice::edge_name(input_edge) + " to " +
           net->driver.output + " " + spice::edge_name(edge);
}

double median_error(const std::vector<DriverArc>& arcs) {
    if (arcs.empty()) throw Error("kit-table comparison: no driver arc to take a median over");
    std::vector<double> errors;
    for (const auto& arc : arcs) {
        errors.push_back(std::fabs(arc.delay_error()));
        errors.push_back(std::fabs(arc.transition_error()));
    }
    std::sort(errors.begin(), errors.end());
    size_t middle = errors.size() / 2;
    return errors.size() % 2 ? errors[middle] : 0.5 * (errors[middle - 1] + errors[middle]);
}

std::vector<kit::LibertyTables> read_kit_tables(const config::Config& config, const config::Corner& corner) {
    std::vector<kit::LibertyTables> tables;
    for (const auto& pattern : config.kit.liberty_tables) {
        fs::path file = kit::expand_path(pattern, corner.process);
        kit::require_file(file, "Liberty tables");
        tables.push_back(kit::LibertyTables::read(file));
    }
    return tables;
}

std::vector<DriverArc> driver_arcs(const std::vector<config::Net>& nets, const std::vector<kit::LibertyTables>& tables,
                                   const kit::Context& kit, double slew) {
    std::vector<DriverArc> arcs;
    for (const auto& net : nets)
        for (Edge edge : {Edge::rise, Edge::fall}) {
            DriverArc arc;
            arc.net = &net;
            arc.edge = edge;
            arc.input_edge = driver_input_edge(net, edge);
            arc.slew = slew;
            arc.line_cap = kit.line_capacitance(net);
            for (const auto& receiver : net.receivers) {
                const kit::LibertyTables& library = holding(tables, receiver.cell, "net " + net.name + " receiver");
                arc.pin_cap += receiver.count * library.pin_capacitance(receiver.cell, receiver.pin, edge);
            }

            const config::Driver& driver = net.driver;
            const kit::LibertyTables& library = holding(tables, driver.cell, "net " + net.name + " driver");
            kit::LibertyArc table =
                library.arc(driver.cell, driver.input, driver.output, arc.input_edge, edge, driver.ties);
            arc.table_delay = table.delay_at(slew, arc.load());
            arc.table_transition = table.transition_at(slew, arc.load());
            arc.table_source = table.source;
            arcs.push_back(arc);
        }
    return arcs;
}

void run_driver_arcs(std::vector<DriverArc>& arcs, const DeckContext& context, spice::Runner& runner, bool use_cache) {
    double tstop = context.timing.edge_start + context.timing.quiet_after;
    std::vector<spice::Job> jobs;
    std::vector<Case> cases;
    for (const auto& arc : arcs) {
        Case item = Case::quiet(arc.edge, Phase::anti_phase, arc.slew, 0.5, tstop);
        spice::Job job;
        job.name = arc.net->name + " lumped " + spice::edge_name(arc.edge) + " at " + context.kit.corner.name;
        job.deck = write_lumped_deck(context, *arc.net, item, arc.load());
        job.use_cache = use_cache;
        jobs.push_back(std::move(job));
        cases.push_back(item);
    }
    std::vector<spice::JobResult> results = runner.run(jobs);
    for (size_t i = 0; i < arcs.size(); ++i) {
        spice::Waveform wave = spice::parse_wrdata(results[i].raw, jobs[i].name);
        arcs[i].simulated = measure_driver(wave, context, *arcs[i].net, cases[i]);
    }
}

std::vector<DriverArc> kit_table_step(const config::Config& config, const std::vector<kit::LibertyTables>& tables,
                                      const DeckContext& lumped, spice::Runner& runner) {
    std::vector<DriverArc> arcs = driver_arcs(config.nets, tables, lumped.kit, config.bench.kit_tables_slew);
    runner.start_step("kit tables " + lumped.kit.corner.name, static_cast<int>(arcs.size()));
    run_driver_arcs(arcs, lumped, runner, true);
    runner.finish_step();
    return arcs;
}

KitTableResult compare_kit_tables(const config::Config& config, const std::string& corner, const fs::path& build_dir,
                                  int workers) {
    auto start = std::chrono::steady_clock::now();
    kit::Context kit = kit::own_context(config, corner, build_dir / "kit");
    std::vector<kit::LibertyTables> tables = read_kit_tables(config, kit.corner);

    spice::RunnerOptions options = runner_options(config, build_dir / "runs", build_dir / "cache");
    if (workers > 0) options.workers = workers;
    spice::Runner runner(options);

    KitTableResult result;
    result.corner = corner;
    result.arcs = kit_table_step(config, tables, lumped_load_context(config, std::move(kit)), runner);

    result.median = median_error(result.arcs);
    result.counts = runner.stats();
    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return result;
}

std::string kit_table_lines(const KitTableResult& result) {
    std::ostringstream out;
    for (const auto& arc : result.arcs) {
        out << "kit tables " << result.corner << ": " << arc.name() << ", load " << text::fixed(arc.load() * 1e15, 2)
            << " fF: delay " << text::fixed(arc.simulated.delay * 1e12, 1) << " ps against "
            << text::fixed(arc.table_delay.value * 1e12, 1) << " ps (" << text::fixed(arc.delay_error() * 100, 1)
            << "%), transition " << text::fixed(arc.simulated.transition * 1e12, 1) << " ps against "
            << text::fixed(arc.table_transition.value * 1e12, 1) << " ps ("
            << text::fixed(arc.transition_error() * 100, 1) << "%)";
        if (arc.table_delay.extrapolated || arc.table_transition.extrapolated)
            out << ", extrapolated past the table's index";
        out << "\n";
    }
    out << "kit tables " << result.corner << ": median error " << text::fixed(result.median * 100, 1) << "% over "
        << result.arcs.size() << " driver arcs, limit " << text::fixed(kit_median_limit * 100, 0) << "%"
        << (result.passed() ? "" : ", MISSED") << "\n";
    return out.str();
}

std::string kit_table_end_line(const KitTableResult& result, const fs::path& written) {
    return "kit tables " + result.corner + ": " + spice::run_counts(result.counts) + ", " +
           text::fixed(result.seconds, 0) + " s; wrote " + written.string() + "\n";
}

KitTableResult report_kit_tables(const config::Config& config, const std::string& corner, const fs::path& build_dir,
                                 int workers, std::ostream& out) {
    KitTableResult result = compare_kit_tables(config, corner, build_dir, workers);
    const fs::path file = build_dir / "results" / corner / "kit-tables.txt";
    const std::string lines = kit_table_lines(result) + kit_table_end_line(result, file);
    files::write(file, lines);
    out << lines << std::flush;
    return result;
}

bool delay_settled(double early, double late) {
    if (!std::isfinite(early) || !std::isfinite(late))
        throw Error("settling check: delay " + text::number(early) + " s at the earlier edge and " +
                    text::number(late) + " s at the later one, not both finite");
    return std::fabs(late - early) <= settled_delay_move;
}

std::vector<std::string> unsettled_arcs(const std::vector<DriverArc>& early, const std::vector<DriverArc>& late,
                                        double later) {
    if (early.size() != late.size())
        throw Error("settling check: " + std::to_string(early.size()) + " arcs at the configured edge time and " +
                    std::to_string(late.size()) + " at the later one");
    std::vector<std::string> lines;
    for (size_t i = 0; i < early.size(); ++i) {
        if (early[i].name() != late[i].name())
            throw Error("settling check: arc " + std::to_string(i) + " is " + early[i].name() +
                        " at the configured edge time and " + late[i].name() + " at the later one");
        double before = early[i].simulated.delay, after = late[i].simulated.delay;
        if (delay_settled(before, after)) continue;
        lines.push_back(early[i].name() + ": delay " + text::fixed(before * 1e12, 3) + " ps at the configured edge, " +
                        text::fixed(after * 1e12, 3) + " ps with the edge " + text::fixed(later * 1e12, 0) +
                        " ps later, a move of " + text::fixed((after - before) * 1e12, 3) + " ps against " +
                        text::fixed(settled_delay_move * 1e12, 1) + " ps");
    }
    return lines;
}

}  // namespace kaptra::bench
