// Command-line options of the lane tools: --name value pairs, every one required unless defaulted
#pragma once

#include <cmath>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>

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

} // namespace lichen
