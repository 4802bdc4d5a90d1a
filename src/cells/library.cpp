#include "cells/library.h"

#include <functional>
#include <map>
#include <stdexcept>

namespace slf::cells {

namespace {
const std::map<std::string, std::function<cell::Cell()>>& table() {
  static const std::map<std::string, std::function<cell::Cell()>> t = {
      {"detff", detff}, {"mux4", mux4}, {"tap", tap}, {"fill", fill}};
  return t;
}
}  // namespace

const std::vector<std::string>& cell_names() {
  static const std::vector<std::string> n = {"detff", "mux4", "tap", "fill"};
  return n;
}

cell::Cell generate(const std::string& name) {
  auto it = table().find(name);
  if (it == table().end()) throw std::invalid_argument("unknown cell '" + name + "'");
  try {
    return it->second();
  } catch (const std::exception& e) {
    throw std::runtime_error(std::string(e.what()) + "\n  ... when generating cell " + name);
  }
}

}  // namespace slf::cells
