#include "kit/wire.h"

#include "error.h"
#include "kit/lef.h"
#include "kit/paths.h"
#include "kit/set_layer_rc.h"

namespace kaptra::kit {

WireSource read_wire(const config::Kit& kit) {
    if (kit.wire_source != "tech_lef" && kit.wire_source != "set_layer_rc")
        throw Error("wire source \"" + kit.wire_source + "\" is neither tech_lef nor set_layer_rc");

    WireSource source;
    fs::path lef = expand_path(kit.tech_lef);
    if (kit.wire_source == "tech_lef") {
        source.layers = read_lef_rc(lef);
        source.statement = "wire values come from the technology LEF " + portable(lef.string());
        return source;
    }

    std::string reason;
    try {
        read_lef_rc(lef);
        reason = "although the technology LEF has values";
    } catch (const Error& error) {
        reason = "because the technology LEF cannot give them (" + portable(error.what()) + ")";
    }
    fs::path tcl = expand_path(kit.set_layer_rc);
    source.layers = read_set_layer_rc(tcl);
    source.statement = "wire values come from set_layer_rc in " + portable(tcl.string()) +
                       ", which config/kit.toml names, " + reason;
    return source;
}

}  // namespace kaptra::kit
