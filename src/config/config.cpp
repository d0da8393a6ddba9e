#include "config/config.h"

#include <algorithm>
#include <cctype>
#include <climits>
#include <cmath>
#include <iterator>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

#include "error.h"
#include "files.h"
#include "text.h"

namespace kaptra::config {

namespace {

constexpr double ps = 1e-12;

std::string number_text(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

// file:line:column, or the file alone where toml++ gives no position
std::string place(const std::string& file, const toml::node& node) {
    const toml::source_position& at = node.source().begin;
    if (at.line == 0) return file;
    return file + ":" + std::to_string(at.line) + ":" + std::to_string(at.column);
}

// One table of a file. Every key read is noted, so finish() can name a key that nothing reads.
class Table {
public:
    Table(const toml::table& table, std::string file, std::string path)
        : table_(&table), file_(std::move(file)), path_(std::move(path)) {}

    std::string key(const std::string& name) const { return path_.empty() ? name : path_ + "." + name; }

    [[noreturn]] void fail_at(const toml::node& node, const std::string& message) const {
        throw Error(place(file_, node) + ": " + message);
    }
    [[noreturn]] void fail(const std::string& name, const std::string& problem) const {
        fail_at(node(name), key(name) + " " + problem);
    }

    const toml::node& node(const std::string& name) const {
        used_.insert(name);
        const toml::node* found = table_->get(name);
        if (found) return *found;
        // the top of a file starts at 1:1, which would point at nothing useful
        if (path_.empty()) throw Error(file_ + ": missing key " + name);
        fail_at(*table_, "missing key " + key(name));
    }
    [[noreturn]] void fail_item(const std::string& name, size_t index, const std::string& problem) const {
        fail_at(*node(name).as_array()->get(index), key(name) + "[" + std::to_string(index) + "] " + problem);
    }
    void ignore(const std::string& name) const { used_.insert(name); }

    std::string string(const std::string& name) const {
        auto value = node(name).value_exact<std::string>();
        if (!value) fail(name, "must be a string");
        if (value->empty()) fail(name, "must not be empty");
        return *value;
    }
    double number(const std::string& name) const { return number_at(node(name), key(name)); }
    double positive(const std::string& name) const {
        double value = number(name);
        if (!(value > 0)) fail(name, "must be positive");
        return value;
    }
    double fraction(const std::string& name) const {
        double value = number(name);
        if (!(value > 0 && value < 1)) fail(name, "must lie strictly between 0 and 1");
        return value;
    }
    int integer(const std::string& name, int minimum) const {
        int value = integer_at(node(name), key(name));
        if (value < minimum) fail(name, "must be at least " + std::to_string(minimum));
        return value;
    }
    bool boolean(const std::string& name) const {
        auto value = node(name).value_exact<bool>();
        if (!value) fail(name, "must be true or false");
        return *value;
    }

    Table table(const std::string& name) const {
        const toml::table* inner = node(name).as_table();
        if (!inner) fail(name, "must be a table");
        return Table(*inner, file_, key(name));
    }
    std::vector<Table> tables(const std::string& name) const {
        const toml::array* array = node(name).as_array();
        if (!array || array->empty()) fail(name, "must be a non-empty array of tables");
        std::vector<Table> result;
        for (size_t i = 0; i < array->size(); ++i) {
            std::string item = key(name) + "[" + std::to_string(i) + "]";
            const toml::table* inner = array->get(i)->as_table();
            if (!inner) fail_at(*array->get(i), item + " must be a table");
            result.emplace_back(*inner, file_, item);
        }
        return result;
    }
    std::vector<double> numbers(const std::string& name) const {
        std::vector<double> result;
        for_items(name, "numbers", [&](const toml::node& item, const std::string& item_key) {
            result.push_back(number_at(item, item_key));
        });
        return result;
    }
    std::vector<int> integers(const std::string& name) const {
        std::vector<int> result;
        for_items(name, "integers", [&](const toml::node& item, const std::string& item_key) {
            result.push_back(integer_at(item, item_key));
        });
        return result;
    }
    bool has(const std::string& name) const { return table_->get(name) != nullptr; }
    std::vector<std::string> strings(const std::string& name) const {
        std::vector<std::string> result;
        for_items(name, "strings", [&](const toml::node& item, const std::string& item_key) {
            auto value = item.value_exact<std::string>();
            if (!value || value->empty()) fail_at(item, item_key + " must be a non-empty string");
            result.push_back(*value);
        });
        return result;
    }
    std::map<std::string, int> levels(const std::string& name) const {
        std::map<std::string, int> result;
        Table inner = table(name);
        for (const auto& [pin, value] : *inner.table_) {
            auto level = value.value_exact<int64_t>();
            if (!level || (*level != 0 && *level != 1))
                inner.fail_at(value, inner.key(std::string(pin.str())) + " must be 0 or 1");
            result[std::string(pin.str())] = static_cast<int>(*level);
        }
        return result;
    }

    void finish() const {
        for (const auto& [name, value] : *table_)
            if (!used_.count(std::string(name.str()))) fail_at(value, "unknown key " + key(std::string(name.str())));
    }

private:
    double number_at(const toml::node& value_node, const std::string& name) const {
        auto value = value_node.value<double>();
        if (!value || value_node.is_boolean()) fail_at(value_node, name + " must be a number");
        if (!std::isfinite(*value)) fail_at(value_node, name + " must be a finite number");
        return *value;
    }
    int integer_at(const toml::node& value_node, const std::string& name) const {
        auto value = value_node.value_exact<int64_t>();
        if (!value) fail_at(value_node, name + " must be an integer");
        if (*value < INT_MIN || *value > INT_MAX) fail_at(value_node, name + " is out of range");
        return static_cast<int>(*value);
    }
    template <typename Read>
    void for_items(const std::string& name, const std::string& kind, Read read) const {
        const toml::array* array = node(name).as_array();
        if (!array || array->empty()) fail(name, "must be a non-empty array of " + kind);
        for (size_t i = 0; i < array->size(); ++i) read(*array->get(i), key(name) + "[" + std::to_string(i) + "]");
    }

    const toml::table* table_;
    std::string file_;
    std::string path_;
    mutable std::set<std::string> used_;
};

struct Document {
    toml::table root;
    std::string file;
    Table top() const { return Table(root, file, ""); }
};

Document parse(const fs::path& path) {
    std::string text = files::read(path, "configuration");
    try {
        return Document{toml::parse(text, path.string()), path.string()};
    } catch (const toml::parse_error& error) {
        const toml::source_position& at = error.source().begin;
        throw Error(path.string() + ":" + std::to_string(at.line) + ":" + std::to_string(at.column) + ": " +
                    std::string(error.description()));
    }
}

// Kit

void replace_all(std::string& text, const std::string& from, const std::string& to) {
    for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
}

bool folder_name(const std::string& name) {
    if (name == "." || name == "..") return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-' && c != '.') return false;
    return true;
}

// A pattern that lacks {kit} would let kit.name go unused, and the netlist likewise for {flavour}
std::string path_pattern(const Table& table, const std::string& name, const Kit& kit, bool flavoured) {
    std::string pattern = table.string(name);
    if (pattern.find("{kit}") == std::string::npos)
        table.fail(name, "must reach the kit folder through {kit}, so that kit.name selects it");
    if (flavoured && pattern.find("{flavour}") == std::string::npos)
        table.fail(name, "must name the cell flavour through {flavour}, so that kit.flavour selects it");
    replace_all(pattern, "{kit}", kit.name);
    replace_all(pattern, "{flavour}", kit.flavour);
    return pattern;
}

void read_kit(const Document& file, Kit& kit) {
    Table top = file.top();

    Table table = top.table("kit");
    kit.name = table.string("name");
    if (!folder_name(kit.name))
        table.fail("name", kit.name + " must be a folder name of letters, digits, _, - and .");
    kit.flavour = table.string("flavour");
    if (kit.flavour != "R" && kit.flavour != "L" && kit.flavour != "SL")
        table.fail("flavour", kit.flavour + " is not one of the kit's flavours R, L and SL");
    kit.root = path_pattern(table, "root", kit, false);
    kit.netlist = path_pattern(table, "netlist", kit, true);
    kit.osdi = path_pattern(table, "osdi", kit, false);
    kit.models = path_pattern(table, "models", kit, false);
    kit.liberty = path_pattern(table, "liberty", kit, false);
    kit.tech_lef = path_pattern(table, "tech_lef", kit, false);
    std::vector<std::string> tables = table.strings("liberty_tables");
    for (size_t i = 0; i < tables.size(); ++i) {
        if (tables[i].find("{kit}") == std::string::npos)
            table.fail_item("liberty_tables", i, "must reach the kit folder through {kit}, so that kit.name selects it");
        replace_all(tables[i], "{kit}", kit.name);
        replace_all(tables[i], "{flavour}", kit.flavour);
        kit.liberty_tables.push_back(tables[i]);
    }
    table.finish();

    Table wire = top.table("wire");
    kit.wire_source = wire.string("source");
    if (kit.wire_source == "set_layer_rc")
        kit.set_layer_rc = path_pattern(wire, "set_layer_rc", kit, false);
    else if (kit.wire_source == "tech_lef")
        wire.ignore("set_layer_rc");
    else
        wire.fail("source", kit.wire_source + " must be tech_lef or set_layer_rc");
    wire.finish();

    for (const Table& entry : top.tables("corner")) {
        Corner corner;
        corner.name = entry.string("name");
        corner.process = entry.string("process");
        corner.vdd = entry.positive("vdd");
        corner.temp = entry.number("temp");
        for (const Corner& other : kit.corners)
            if (other.name == corner.name) entry.fail("name", corner.name + " is the name of an earlier corner");
        entry.finish();
        kit.corners.push_back(corner);
    }
    top.finish();
}

// Nets

std::string cell_of(const Table& table, const std::string& flavour) {
    std::string cell = table.string("cell");
    std::string suffix = "_" + flavour;
    if (cell.size() <= suffix.size() || cell.compare(cell.size() - suffix.size(), suffix.size(), suffix) != 0)
        table.fail("cell", cell + " does not end in " + suffix + ", as cells of flavour " + flavour +
                               " in config/kit.toml must");
    return cell;
}

// A pin named twice (tied and driven, or tied and pulsed) would leave the deck with two sources on one node
void require_distinct(const Table& table, const std::string& key, const std::vector<std::string>& pins) {
    std::set<std::string> seen;
    for (const auto& pin : pins)
        if (!seen.insert(pin).second) table.fail(key, "names pin " + pin + " that the entry already drives or holds");
}

Driver read_driver(const Table& table, const std::string& flavour) {
    Driver driver;
    driver.cell = cell_of(table, flavour);
    driver.kind = table.string("kind");
    if (!driver.flop() && driver.kind != "gate" && driver.kind != "latch")
        table.fail("kind", driver.kind + " must be gate, flop, flop_fall or latch");
    driver.input = table.string("input");
    if (driver.flop()) driver.data = table.string("data");
    if (driver.kind == "latch") driver.enable = table.string("enable");
    driver.output = table.string("output");
    driver.inverting = table.boolean("inverting");
    driver.ties = table.levels("ties");
    if (driver.kind == "latch" && !driver.ties.count(driver.enable))
        table.fail("enable", driver.enable + " must be held in ties at the level that makes the latch transparent");
    std::vector<std::string> pins = {driver.input, driver.output};
    if (driver.flop()) pins.push_back(driver.data);
    for (const auto& [pin, level] : driver.ties) pins.push_back(pin);
    require_distinct(table, "ties", pins);
    table.finish();
    return driver;
}

Net read_net(const Table& table, const std::string& flavour) {
    Net net;
    net.name = table.string("name");
    net.net_class = table.string("class");
    if (net.net_class != "clock" && net.net_class != "data" && net.net_class != "reset")
        table.fail("class", net.net_class + " must be clock, data or reset");
    net.layer = table.string("layer");
    net.length_um = table.positive("length_um");

    // the deck probes the middle node, so the count is even
    net.segments = table.integer("segments", 2);
    if (net.segments % 2) table.fail("segments", "must be even, not " + std::to_string(net.segments));

    net.driver = read_driver(table.table("driver"), flavour);
    for (const Table& inner : table.tables("receiver")) {
        Receiver receiver;
        receiver.cell = cell_of(inner, flavour);
        receiver.pin = inner.string("pin");
        if (inner.has("count")) receiver.count = inner.integer("count", 1);
        receiver.ties = inner.levels("ties");
        if (inner.has("pulse")) receiver.pulses = inner.levels("pulse");
        std::vector<std::string> pins = {receiver.pin};
        for (const auto& [pin, level] : receiver.ties) pins.push_back(pin);
        for (const auto& [pin, level] : receiver.pulses) pins.push_back(pin);
        require_distinct(inner, receiver.pulses.empty() ? "ties" : "pulse", pins);
        inner.finish();
        net.receivers.push_back(receiver);
    }
    table.finish();
    return net;
}

void read_nets(const Document& file, const std::string& flavour, Config& config) {
    Table top = file.top();

    Table aggressor = top.table("aggressor");
    config.aggressor.cell = cell_of(aggressor, flavour);
    config.aggressor.input = aggressor.string("input");
    config.aggressor.output = aggressor.string("output");
    aggressor.finish();

    for (const Table& table : top.tables("net")) {
        Net net = read_net(table, flavour);
        for (const Net& other : config.nets)
            if (other.name == net.name) table.fail("name", net.name + " is the name of an earlier net");
        config.nets.push_back(net);
    }
    top.finish();
}

// Bench settings

void read_timing(const Table& table, Timing& timing) {
    double ramp = table.positive("settle_ramp_ps");

    // each event starts after the ramp of the one before has ended; compared in ps as written, because
    // 130e-12 + 10e-12 falls just short of 140e-12
    const char* events[] = {"pulse_start_ps",          "pulse_end_ps",          "data_change_ps",
                            "receiver_pulse_start_ps", "receiver_pulse_end_ps", "edge_start_ps"};
    double times[std::size(events)];
    times[0] = table.positive(events[0]);
    for (size_t i = 1; i < std::size(events); ++i) {
        times[i] = table.number(events[i]);
        double earliest = times[i - 1] + ramp;
        if (!(times[i] > earliest))
            table.fail(events[i], "(" + number_text(times[i]) + " ps) must come after " + table.key(events[i - 1]) +
                                      " plus timing.settle_ramp_ps (" + number_text(earliest) + " ps)");
    }
    timing.settle_ramp = ramp * ps;
    timing.pulse_start = times[0] * ps;
    timing.pulse_end = times[1] * ps;
    timing.data_change = times[2] * ps;
    timing.receiver_pulse_start = times[3] * ps;
    timing.receiver_pulse_end = times[4] * ps;
    timing.edge_start = times[5] * ps;

    timing.quiet_after = table.positive("quiet_after_ps") * ps;
    timing.settle_after_factor = table.positive("settle_after_factor");
    double margin = table.number("margin_ps");
    if (margin < 0) table.fail("margin_ps", "must not be negative");
    timing.margin = margin * ps;
    timing.step = table.positive("step_ps") * ps;
    timing.max_step = table.positive("max_step_ps") * ps;
    table.finish();
}

void read_bench(const Document& file, Bench& bench) {
    Table top = file.top();

    Table axes = top.table("axes");
    std::vector<double> slews = axes.numbers("slews_ps");
    for (size_t i = 0; i < slews.size(); ++i) {
        if (!(slews[i] > 0)) axes.fail_item("slews_ps", i, "must be positive, not " + number_text(slews[i]));
        bench.slews.push_back(slews[i] * ps);
    }
    bench.ratios = axes.numbers("ratios");
    for (size_t i = 0; i < bench.ratios.size(); ++i)
        if (!(bench.ratios[i] > 0 && bench.ratios[i] < 1))
            axes.fail_item("ratios", i, "must lie strictly between 0 and 1, not " + number_text(bench.ratios[i]));
    bench.skews = axes.integer("skews", 2);
    axes.finish();

    Table report = top.table("report");
    bench.report_slew = report.positive("slew_ps") * ps;
    bench.report_ratio = report.fraction("ratio");
    report.finish();

    Table check = top.table("check");
    bench.check_slew = check.positive("slew_ps") * ps;
    bench.check_ratio = check.fraction("ratio");
    bench.check_skews = check.integer("skews", 2);
    bench.check_nets = check.strings("nets");
    check.finish();

    Table kit_tables = top.table("kit_tables");
    bench.kit_tables_slew = kit_tables.positive("slew_ps") * ps;
    kit_tables.finish();

    Table glitch = top.table("glitch");
    for (double skew : glitch.numbers("skews_ps")) bench.glitch_skews.push_back(skew * ps);
    glitch.finish();

    // the coarse pass needs a point on each side of its best one
    Table search = top.table("search");
    bench.search_coarse = search.integer("coarse", 3);
    bench.search_bisection = search.integer("bisection", 0);
    bench.search_growth = search.integer("growth", 0);
    search.finish();

    read_timing(top.table("timing"), bench.timing);

    // kaptra sweep checks that each pair lies on the axes before it runs
    Table sweep = top.table("sweep");
    bench.sweep.nets = sweep.strings("nets");
    bench.sweep.corners = sweep.strings("corners");
    std::vector<double> pair_slews = sweep.numbers("pair_slews_ps");
    bench.sweep.pair_ratios = sweep.numbers("pair_ratios");
    if (pair_slews.size() != bench.sweep.pair_ratios.size())
        sweep.fail("pair_ratios", "must have one ratio for each of the " + std::to_string(pair_slews.size()) +
                                      " entries of pair_slews_ps");
    for (double slew : pair_slews) bench.sweep.pair_slews.push_back(slew * ps);
    bench.sweep.edge_step = sweep.positive("edge_step_ps") * ps;
    Table reduced = sweep.table("reduced");
    bench.sweep.reduced_nets = reduced.strings("nets");
    std::vector<double> reduced_slews = reduced.numbers("slews_ps");
    bench.sweep.reduced_ratios = reduced.numbers("ratios");
    if (reduced_slews.size() != bench.sweep.reduced_ratios.size())
        reduced.fail("ratios", "must have one ratio for each of the " + std::to_string(reduced_slews.size()) +
                                   " entries of slews_ps");
    for (double slew : reduced_slews) bench.sweep.reduced_slews.push_back(slew * ps);
    reduced.finish();
    sweep.finish();

    Table pool = top.table("pool");
    bench.workers = pool.integer("workers", 1);
    pool.finish();

    // kaptra segments doubles the count at each step and probes the middle node
    Table segments = top.table("segments");
    bench.segments_limit = segments.fraction("limit");
    bench.segments_counts = segments.integers("counts");
    for (size_t i = 0; i < bench.segments_counts.size(); ++i) {
        int count = bench.segments_counts[i];
        if (count < 2 || count % 2)
            segments.fail_item("counts", i, "must be an even count of at least 2, not " + std::to_string(count));
        if (i > 0 && count != 2 * bench.segments_counts[i - 1])
            segments.fail_item("counts", i, "must be twice the count before it (" +
                                                std::to_string(bench.segments_counts[i - 1]) + "), not " +
                                                std::to_string(count));
    }
    segments.finish();
    top.finish();
}

// Surrogate allocations

std::vector<double> slews_of(const Table& table, const std::string& name) {
    std::vector<double> slews;
    std::vector<double> values = table.numbers(name);
    for (size_t i = 0; i < values.size(); ++i) {
        if (!(values[i] > 0)) table.fail_item(name, i, "must be positive, not " + number_text(values[i]));
        slews.push_back(values[i] * ps);
    }
    return slews;
}

// training slews of an interpolation rise, so that every slew between them has an interval
std::vector<double> rising_slews(const Table& table, const std::string& name, size_t minimum = 2) {
    std::vector<double> slews = slews_of(table, name);
    if (slews.size() < minimum) table.fail(name, "must hold " + std::to_string(minimum) + " or more slews");
    for (size_t i = 1; i < slews.size(); ++i)
        if (!(slews[i] > slews[i - 1])) table.fail_item(name, i, "must be larger than the slew before it");
    return slews;
}

// One run of a [[...]] list: its slew and ratio, and the skew when the run has one
SkewedRun listed_run(const Table& entry, bool skewed) {
    SkewedRun run;
    run.slew = entry.positive("slew_ps") * ps;
    run.ratio = entry.fraction("ratio");
    if (skewed) run.skew = entry.number("skew_ps") * ps;
    return run;
}

}  // namespace

Surrogate load_surrogate(const fs::path& root) {
    Document document = parse(root / "config/surrogate.toml");
    Table top = document.top();
    Surrogate surrogate;
    surrogate.runs_per_arc = top.integer("runs_per_arc", 1);
    surrogate.time_step = top.positive("time_step_ps") * ps;
    surrogate.skew_step = top.positive("skew_step_ps") * ps;

    Table waveform = top.table("waveform");
    surrogate.waveform.reference_ratio = waveform.fraction("reference_ratio");
    surrogate.waveform.quiet_slews = rising_slews(waveform, "quiet_slews_ps");
    surrogate.waveform.noise_slews = rising_slews(waveform, "noise_slews_ps");
    surrogate.waveform.grounded_slews = rising_slews(waveform, "grounded_slews_ps", 1);
    for (const Table& entry : waveform.tables("correction")) {
        SkewedRun run = listed_run(entry, false);
        std::string skew = entry.string("skew");
        if (skew != "extreme" && skew != "start" && skew != "middle" && skew != "end")
            entry.fail("skew", "must be extreme, start, middle or end, not " + skew);
        entry.finish();
        surrogate.waveform.corrections.push_back(PlacedRun{run.slew, run.ratio, skew});
    }
    waveform.finish();

    Table glitch = top.table("waveform_glitch");
    surrogate.waveform_glitch.noise_ratio = glitch.fraction("noise_ratio");
    surrogate.waveform_glitch.noise_slews = rising_slews(glitch, "noise_slews_ps");
    for (const Table& entry : glitch.tables("correction")) {
        surrogate.waveform_glitch.corrections.push_back(listed_run(entry, true));
        entry.finish();
    }
    glitch.finish();

    Table scalar = top.table("scalar");
    surrogate.scalar.reference_ratio = scalar.fraction("reference_ratio");
    surrogate.scalar.quiet_slews = rising_slews(scalar, "quiet_slews_ps");
    surrogate.scalar.grounded_slews = rising_slews(scalar, "grounded_slews_ps");
    surrogate.scalar.centre_slew = scalar.positive("centre_slew_ps") * ps;
    surrogate.scalar.centre_ratio = scalar.fraction("centre_ratio");
    for (const Table& entry : scalar.tables("corner")) {
        SkewedRun run = listed_run(entry, false);
        entry.finish();
        surrogate.scalar.corners.push_back(SlewRatio{run.slew, run.ratio});
    }
    surrogate.scalar.edge_offset = scalar.positive("edge_offset_ps") * ps;
    scalar.finish();

    Table scalar_glitch = top.table("scalar_glitch");
    for (const Table& entry : scalar_glitch.tables("run")) {
        surrogate.scalar_glitch.runs.push_back(listed_run(entry, true));
        entry.finish();
    }
    scalar_glitch.finish();

    Table core = top.table("core");
    surrogate.core.solver_step = core.positive("solver_step_ps") * ps;
    surrogate.core.grounded_ratio = core.fraction("grounded_ratio");
    surrogate.core.newton_limit = core.integer("newton_limit", 1);
    surrogate.core.newton_tolerance = core.positive("newton_tolerance_v");

    Table driver = core.table("driver");
    DriverCharacterisation& characterisation = surrogate.core.driver;
    characterisation.slews = rising_slews(driver, "slews_ps", 1);
    characterisation.level_low = driver.number("level_low_v");
    characterisation.level_high = driver.number("level_high_v");
    if (!(characterisation.level_high > characterisation.level_low))
        driver.fail("level_high_v", "must lie above level_low_v");
    characterisation.levels = driver.integer("levels", 4);
    characterisation.table_start = driver.positive("table_start_ps") * ps;
    characterisation.stop_after_edge = driver.positive("stop_after_edge_ps") * ps;
    characterisation.step = driver.positive("step_ps") * ps;
    characterisation.max_step = driver.positive("max_step_ps") * ps;
    characterisation.table_step = driver.positive("table_step_ps") * ps;
    characterisation.ramp_time = driver.positive("ramp_ps") * ps;
    characterisation.ramp_after_edge = driver.positive("ramp_after_edge_ps") * ps;
    driver.finish();

    Table receiver = core.table("receiver");
    ReceiverCharacterisation& stage = surrogate.core.receiver;
    stage.pin_slews = rising_slews(receiver, "pin_slews_ps", 3);
    stage.level_low = receiver.number("level_low_v");
    stage.level_high = receiver.number("level_high_v");
    if (!(stage.level_high > stage.level_low)) receiver.fail("level_high_v", "must lie above level_low_v");
    stage.level_step = receiver.positive("level_step_v");
    stage.stop_after_edge = receiver.positive("stop_after_edge_ps") * ps;
    stage.step = receiver.positive("step_ps") * ps;
    stage.max_step = receiver.positive("max_step_ps") * ps;
    receiver.finish();
    core.finish();

    top.finish();
    return surrogate;
}

bool Sweep::reduced(const std::string& net) const {
    return std::find(reduced_nets.begin(), reduced_nets.end(), net) != reduced_nets.end();
}

const Corner& Kit::corner(const std::string& name) const {
    for (const auto& corner : corners)
        if (corner.name == name) return corner;
    std::vector<std::string> known;
    for (const auto& corner : corners) known.push_back(corner.name);
    throw Error("no corner named " + name + " in config/kit.toml (corners: " + text::join(known, ", ") + ")");
}

const Net& Config::net(const std::string& name) const {
    for (const auto& net : nets)
        if (net.name == name) return net;
    std::vector<std::string> known;
    for (const auto& net : nets) known.push_back(net.name);
    throw Error("no net named " + name + " in " + (root / "config/nets.toml").string() + " (nets: " +
                text::join(known, ", ") + ")");
}

std::vector<std::string> Config::cells() const {
    std::vector<std::string> cells;
    auto add = [&](const std::string& cell) {
        if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
    };
    for (const auto& net : nets) {
        add(net.driver.cell);
        for (const auto& receiver : net.receivers) add(receiver.cell);
    }
    add(aggressor.cell);
    return cells;
}

Config Config::sample() const {
    Config sampled = *this;
    sampled.nets.clear();
    for (const auto& name : bench.check_nets) sampled.nets.push_back(net(name));
    return sampled;
}

Config load(const fs::path& root) {
    Config config;
    config.root = root;
    read_kit(parse(root / "config/kit.toml"), config.kit);
    read_nets(parse(root / "config/nets.toml"), config.kit.flavour, config);
    read_bench(parse(root / "config/bench.toml"), config.bench);

    // the sample names configured nets, each once
    std::set<std::string> sampled;
    for (const auto& name : config.bench.check_nets) {
        bool known = false;
        for (const auto& net : config.nets) known = known || net.name == name;
        if (!known)
            throw Error((root / "config/bench.toml").string() + ": check.nets names " + name +
                        ", which config/nets.toml does not configure");
        if (!sampled.insert(name).second)
            throw Error((root / "config/bench.toml").string() + ": check.nets names " + name + " twice");
    }

    // the sweep names configured nets and corners
    for (const auto& name : config.bench.sweep.reduced_nets) {
        bool known = false;
        for (const auto& net : config.nets) known = known || net.name == name;
        if (!known)
            throw Error((root / "config/bench.toml").string() + ": sweep.reduced.nets names " + name +
                        ", which config/nets.toml does not configure");
    }
    for (const auto& name : config.bench.sweep.nets) {
        bool known = false;
        for (const auto& net : config.nets) known = known || net.name == name;
        if (!known)
            throw Error((root / "config/bench.toml").string() + ": sweep.nets names " + name +
                        ", which config/nets.toml does not configure");
    }
    for (const auto& name : config.bench.sweep.corners) config.kit.corner(name);
    return config;
}

}  // namespace kaptra::config
