#include "text.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace lichen {

std::vector<std::string> split_fields(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

void for_each_record(std::istream& in, const std::string& source,
                     const std::function<void(std::vector<std::string>& fields, const std::string& where)>& record)
{
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line.substr(0, line.find('#')));
        if (!fields.empty())
            record(fields, source + ":" + std::to_string(line_number));
    }
}

double parse_number(const std::string& token, const std::string& where)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (token.empty() || end != begin + token.size() || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": not a finite number: '" + token + "'");
    return value;
}

long parse_integer(const std::string& token, const std::string& where)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(begin, &end, 10);
    if (token.empty() || end != begin + token.size() || errno == ERANGE)
        throw std::runtime_error(where + ": not an integer: '" + token + "'");
    return value;
}

std::string lowercase(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

} // namespace lichen
