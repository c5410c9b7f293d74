// Strict token parsing for the measurement readers
#pragma once

#include <functional>
#include <istream>
#include <string>
#include <vector>

namespace lichen {

std::vector<std::string> split_fields(const std::string& line);

// Each line's fields, less a '#' comment; blank lines are skipped. where is "source:line".
void for_each_record(std::istream& in, const std::string& source,
                     const std::function<void(std::vector<std::string>& fields, const std::string& where)>& record);

// Throws on anything but a whole finite number, so "1.2e-9x", "nan" and "" never read as data.
double parse_number(const std::string& token, const std::string& where);
long parse_integer(const std::string& token, const std::string& where);

std::string lowercase(std::string text);

} // namespace lichen
