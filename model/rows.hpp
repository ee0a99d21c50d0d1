#pragma once

#include <memory>
#include <string>

#include "loop.hpp"
#include "tables.hpp"

namespace coqtile {

void figure(const std::string& name, double value, const std::string& about);
void missing(const std::string& name, const std::string& why);
void note(const std::string& text);
std::string num(double v);

// a fresh loop through start-up to lock at a level (throws when it does not lock)
std::unique_ptr<Loop> started(const Tables& t, int level, double duty, long limit, long* cycles = nullptr);

// every --rows figure; returns the number of figures that could not be made
// with plot_dir set, the curves behind the plots are written there
int all_rows(const Tables& t, const Tables* cold, const Tables* hot, double duty, long limit,
             const std::string& plot_dir = "");

}  // namespace coqtile
