// One error type for every user-facing failure: its message is the one line printed.
#pragma once
#include <stdexcept>
#include <string>

namespace urchin {
struct Error : std::runtime_error {
  explicit Error(const std::string& m) : std::runtime_error(m) {}
};
}  // namespace urchin
