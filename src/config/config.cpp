#include "config/config.h"

#include <algorithm>
#include <cmath>
#include <toml++/toml.hpp>

#include "error.h"

namespace kaptra::config {

namespace {

constexpr double ps = 1e-12;

struct Table {
    const toml::table* table;
    std::string file;
    std::string where;

    std::string key_name(const std::string& key) const { return where.empty() ? key : where + "." + key; }

    const toml::node& node(const std::string& key) const {
        const toml::node* found = table->get(key);
        if (!found) throw Error(file + ": missing key " + key_name(key));
        return *found;
    }
    std::string string(const std::string& key) const {
        auto value = node(key).value<std::string>();
        if (!value) throw Error(file + ": " + key_name(key) + " must be a string");
        return *value;
    }
    double number(const std::string& key) const {
        auto value = node(key).value<double>();
        if (!value) throw Error(file + ": " + key_name(key) + " must be a number");
        return *value;
    }
    int integer(const std::string& key) const {
        auto value = node(key).value_exact<int64_t>();
        if (!value) throw Error(file + ": " + key_name(key) + " must be an integer");
        return static_cast<int>(*value);
    }
    bool boolean(const std::string& key) const {
        auto value = node(key).value_exact<bool>();
        if (!value) throw Error(file + ": " + key_name(key) + " must be true or false");
        return *value;
    }
    Table table_at(const std::string& key) const {
        const toml::table* inner = node(key).as_table();
        if (!inner) throw Error(file + ": " + key_name(key) + " must be a table");
        return Table{inner, file, key_name(key)};
    }
    std::vector<Table> tables(const std::string& key) const {
        const toml::array* array = node(key).as_array();
        if (!array || array->empty()) throw Error(file + ": " + key_name(key) + " must be a non-empty array of tables");
        std::vector<Table> result;
        for (size_t i = 0; i < array->size(); ++i) {
            const toml::table* inner = array->get(i)->as_table();
            if (!inner) throw Error(file + ": " + key_name(key) + " must hold tables");
            result.push_back(Table{inner, file, key_name(key) + "[" + std::to_string(i) + "]"});
        }
        return result;
    }
    std::vector<double> numbers(const std::string& key) const {
        const toml::array* array = node(key).as_array();
        if (!array || array->empty()) throw Error(file + ": " + key_name(key) + " must be a non-empty array of numbers");
        std::vector<double> result;
        for (const auto& item : *array) {
            auto value = item.value<double>();
            if (!value) throw Error(file + ": " + key_name(key) + " must hold numbers");
            result.push_back(*value);
        }
        return result;
    }
    std::map<std::string, int> levels(const std::string& key) const {
        std::map<std::string, int> result;
        Table inner = table_at(key);
        for (const auto& [name, value] : *inner.table) {
            auto level = value.value_exact<int64_t>();
            if (!level || (*level != 0 && *level != 1))
                throw Error(file + ": " + inner.key_name(std::string(name.str())) + " must be 0 or 1");
            result[std::string(name.str())] = static_cast<int>(*level);
        }
        return result;
    }
};

struct Document {
    toml::table root;
    std::string file;
    Table top() const { return Table{&root, file, ""}; }
};

Document parse(const fs::path& path) {
    if (!fs::is_regular_file(path)) throw Error("configuration file " + path.string() + " does not exist");
    try {
        return Document{toml::parse_file(path.string()), path.string()};
    } catch (const toml::parse_error& error) {
        throw Error(path.string() + ": " + std::string(error.description()));
    }
}

Driver read_driver(const Table& table) {
    Driver driver;
    driver.cell = table.string("cell");
    driver.kind = table.string("kind");
    if (driver.kind != "gate" && driver.kind != "flop")
        throw Error(table.file + ": " + table.key_name("kind") + " must be gate or flop");
    driver.input = table.string("input");
    if (driver.kind == "flop") driver.data = table.string("data");
    driver.output = table.string("output");
    driver.inverting = table.boolean("inverting");
    driver.ties = table.levels("ties");
    return driver;
}

}  // namespace

const Corner& Kit::corner(const std::string& name) const {
    for (const auto& corner : corners)
        if (corner.name == name) return corner;
    throw Error("no corner named " + name + " in config/kit.toml");
}

const Net& Config::net(const std::string& name) const {
    for (const auto& net : nets)
        if (net.name == name) return net;
    throw Error("no net named " + name + " in config/nets.toml");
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

Config load(const fs::path& root) {
    Config config;
    config.root = root;

    // kit and corners
    Document kit_file = parse(root / "config/kit.toml");
    Table kit = kit_file.top().table_at("kit");
    config.kit.name = kit.string("name");
    config.kit.flavour = kit.string("flavour");
    config.kit.netlist = kit.string("netlist");
    config.kit.osdi = kit.string("osdi");
    config.kit.models = kit.string("models");
    config.kit.liberty = kit.string("liberty");
    config.kit.tech_lef = kit.string("tech_lef");
    Table wire = kit_file.top().table_at("wire");
    config.kit.wire_source = wire.string("source");
    if (config.kit.wire_source == "set_layer_rc")
        config.kit.set_layer_rc = wire.string("set_layer_rc");
    else if (config.kit.wire_source != "tech_lef")
        throw Error(kit_file.file + ": wire.source must be tech_lef or set_layer_rc");
    for (const auto& table : kit_file.top().tables("corner")) {
        Corner corner{table.string("name"), table.string("process"), table.number("vdd"), table.number("temp")};
        if (!(corner.vdd > 0)) throw Error(kit_file.file + ": " + table.key_name("vdd") + " must be positive");
        config.kit.corners.push_back(corner);
    }

    // nets
    Document nets_file = parse(root / "config/nets.toml");
    Table aggressor = nets_file.top().table_at("aggressor");
    config.aggressor = Aggressor{aggressor.string("cell"), aggressor.string("input"), aggressor.string("output")};
    for (const auto& table : nets_file.top().tables("net")) {
        Net net;
        net.name = table.string("name");
        net.net_class = table.string("class");
        if (net.net_class != "clock" && net.net_class != "data" && net.net_class != "reset")
            throw Error(nets_file.file + ": " + table.key_name("class") + " must be clock, data or reset");
        net.layer = table.string("layer");
        net.length_um = table.number("length_um");
        net.segments = table.integer("segments");
        if (!(net.length_um > 0) || net.segments < 2 || net.segments % 2)
            throw Error(nets_file.file + ": net " + net.name + " needs a positive length and an even segment count");
        net.driver = read_driver(table.table_at("driver"));
        for (const auto& receiver_table : table.tables("receiver")) {
            Receiver receiver{receiver_table.string("cell"), receiver_table.string("pin"),
                              receiver_table.integer("count"), receiver_table.levels("ties")};
            if (receiver.count < 1) throw Error(nets_file.file + ": " + receiver_table.key_name("count") + " must be at least 1");
            net.receivers.push_back(receiver);
        }
        config.nets.push_back(net);
    }

    // bench settings
    Document bench_file = parse(root / "config/bench.toml");
    Table axes = bench_file.top().table_at("axes");
    for (double slew : axes.numbers("slews_ps")) config.bench.slews.push_back(slew * ps);
    config.bench.ratios = axes.numbers("ratios");
    for (double ratio : config.bench.ratios)
        if (!(ratio > 0 && ratio < 1)) throw Error(bench_file.file + ": axes.ratios must lie between 0 and 1");
    config.bench.skews = axes.integer("skews");
    Table report = bench_file.top().table_at("report");
    config.bench.report_slew = report.number("slew_ps") * ps;
    config.bench.report_ratio = report.number("ratio");
    if (!(config.bench.report_ratio > 0 && config.bench.report_ratio < 1))
        throw Error(bench_file.file + ": report.ratio must lie between 0 and 1");
    Table check = bench_file.top().table_at("check");
    config.bench.check_slew = check.number("slew_ps") * ps;
    config.bench.check_ratio = check.number("ratio");
    if (!(config.bench.check_ratio > 0 && config.bench.check_ratio < 1))
        throw Error(bench_file.file + ": check.ratio must lie between 0 and 1");
    config.bench.check_skews = check.integer("skews");
    for (double skew : bench_file.top().table_at("glitch").numbers("skews_ps"))
        config.bench.glitch_skews.push_back(skew * ps);
    Table search = bench_file.top().table_at("search");
    config.bench.search_coarse = search.integer("coarse");
    config.bench.search_bisection = search.integer("bisection");
    if (config.bench.search_coarse < 3) throw Error(bench_file.file + ": search.coarse must be at least 3");
    Table timing = bench_file.top().table_at("timing");
    Timing& t = config.bench.timing;
    t.settle_ramp = timing.number("settle_ramp_ps") * ps;
    t.settle_rise = timing.number("settle_rise_ps") * ps;
    t.settle_fall = timing.number("settle_fall_ps") * ps;
    t.data_change = timing.number("data_change_ps") * ps;
    t.edge_start = timing.number("edge_start_ps") * ps;
    t.quiet_after = timing.number("quiet_after_ps") * ps;
    t.settle_after_factor = timing.number("settle_after_factor");
    t.margin = timing.number("margin_ps") * ps;
    t.step = timing.number("step_ps") * ps;
    t.max_step = timing.number("max_step_ps") * ps;
    if (!(t.settle_rise + t.settle_ramp < t.settle_fall && t.settle_fall + t.settle_ramp < t.data_change &&
          t.data_change + t.settle_ramp < t.edge_start))
        throw Error(bench_file.file + ": timing must run settle rise, settle fall, data change, edge start in order");
    config.bench.workers = bench_file.top().table_at("pool").integer("workers");
    if (config.bench.workers < 1) throw Error(bench_file.file + ": pool.workers must be at least 1");
    Table segments = bench_file.top().table_at("segments");
    config.bench.segments_limit = segments.number("limit");
    for (double count : segments.numbers("counts")) {
        if (count != std::floor(count) || count < 2)
            throw Error(bench_file.file + ": segments.counts must hold whole numbers of at least 2");
        config.bench.segments_counts.push_back(static_cast<int>(count));
    }
    return config;
}

}  // namespace kaptra::config
