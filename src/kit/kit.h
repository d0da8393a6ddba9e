#pragma once

#include "kit/context.h"
#include "kit/layer_rc.h"
#include "kit/lef.h"
#include "kit/liberty_header.h"
#include "kit/netlist.h"
#include "kit/paths.h"
#include "kit/set_layer_rc.h"
#include "kit/wire.h"
