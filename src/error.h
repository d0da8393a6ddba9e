#pragma once

#include <stdexcept>
#include <string>

namespace kaptra {

// Every failure the tool reports to the user; the message names the file, cell, deck or value
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

}  // namespace kaptra
