#pragma once

#include <ostream>
#include <string>
#include <vector>

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
