// Command-line options of the lane tools: --name value pairs, every one required unless defaulted
#pragma once

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace lichen {

class Options {
public:
    Options(int argc, char** argv)
    {
        for (int i = 1; i < argc; i += 2) {
            std::string name = argv[i];
            if (name.rfind("--", 0) != 0 || i + 1 >= argc)
                throw std::runtime_error("expected --name value pairs, at '" + name + "'");
            values_[name.substr(2)] = argv[i + 1];
        }
    }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw std::runtime_error("missing --" + name);
        used_[name] = true;
        return found->second;
    }

    std::string text(const std::string& name, const std::string& fallback) const
    {
        return values_.count(name) ? text(name) : fallback;
    }

    double number(const std::string& name) const
    {
        std::string word = text(name);
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (word.empty() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error("--" + name + " takes a number, not '" + word + "'");
        return value;
    }

    // A comma-separated list, none of its items empty
    std::vector<std::string> list(const std::string& name) const
    {
        std::string word = text(name);
        std::vector<std::string> items;
        std::size_t start = 0;
        while (true) {
            std::size_t comma = word.find(',', start);
            items.push_back(word.substr(start, comma == std::string::npos ? std::string::npos : comma - start));
            if (items.back().empty())
                throw std::runtime_error("--" + name + " holds an empty item: '" + word + "'");
            if (comma == std::string::npos)
                return items;
            start = comma + 1;
        }
    }

    std::vector<double> numbers(const std::string& name) const
    {
        std::vector<double> values;
        for (const auto& item : list(name)) {
            char* end = nullptr;
            double value = std::strtod(item.c_str(), &end);
            if (*end != '\0' || !std::isfinite(value))
                throw std::runtime_error("--" + name + " takes numbers, not '" + item + "'");
            values.push_back(value);
        }
        return values;
    }

    // Every option given must have been asked for, so a misspelt one is not silently ignored.
    void finish() const
    {
        for (const auto& [name, value] : values_)
            if (!used_.count(name))
                throw std::runtime_error("unknown option --" + name);
    }

private:
    std::map<std::string, std::string> values_;
    mutable std::map<std::string, bool> used_;
};

// A tool's main: run it, and report an error under the tool's name with exit status 1
template <typename Run>
int run_tool(const char* name, int argc, char** argv, Run run)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s: %s\n", name, error.what());
        return 1;
    }
}

} // namespace lichen
