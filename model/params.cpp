#include "model.hpp"

#include <charconv>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <ostream>
#include <sstream>
#include <stdexcept>

namespace lichen::model {

namespace {

struct Item {
    std::vector<std::string> values;
    int line = 0;
};

class Reader {
public:
    explicit Reader(std::string path) : path_(std::move(path)) {}

    [[noreturn]] void fail(const std::string& item, const std::string& message, int line = 0) const
    {
        std::string where = path_ + (line > 0 ? ":" + std::to_string(line) : std::string());
        throw std::runtime_error(where + ": " + item + ": " + message);
    }

    void add(const std::string& name, std::vector<std::string> values, int line)
    {
        auto [entry, fresh] = items_.try_emplace(name, Item{std::move(values), line});
        if (!fresh)
            fail(name, "given twice (lines " + std::to_string(entry->second.line) + " and " + std::to_string(line) + ")",
                 line);
    }

    const Item& item(const std::string& name)
    {
        auto found = items_.find(name);
        if (found == items_.end())
            fail(name, "missing");
        used_[name] = true;
        return found->second;
    }

    double number(const std::string& name, const std::string& token, int line) const
    {
        const char* begin = token.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        if (token.empty() || end != begin + token.size() || errno == ERANGE || !std::isfinite(value))
            fail(name, "not a finite number: '" + token + "'", line);
        return value;
    }

    std::vector<double> numbers(const std::string& name, std::size_t count = 0)
    {
        const Item& entry = item(name);
        if (entry.values.empty() || (count > 0 && entry.values.size() != count))
            fail(name, std::to_string(entry.values.size()) + " values, wanted "
                           + (count > 0 ? std::to_string(count) : std::string("at least one")),
                 entry.line);
        std::vector<double> values;
        for (const auto& token : entry.values)
            values.push_back(number(name, token, entry.line));
        return values;
    }

    double scalar(const std::string& name) { return numbers(name, 1).front(); }

    std::string word(const std::string& name)
    {
        const Item& entry = item(name);
        if (entry.values.size() != 1)
            fail(name, std::to_string(entry.values.size()) + " values, wanted one", entry.line);
        return entry.values.front();
    }

    int line_of(const std::string& name) const { return items_.at(name).line; }

    void finish() const
    {
        for (const auto& [name, entry] : items_)
            if (!used_.count(name))
                fail(name, "unknown item", entry.line);
    }

private:
    std::string path_;
    std::map<std::string, Item> items_;
    std::map<std::string, bool> used_;
};

void require_rising(Reader& reader, const std::string& name, const std::vector<double>& values, int line)
{
    for (std::size_t n = 1; n < values.size(); ++n)
        if (!(values[n] > values[n - 1]))
            reader.fail(name, "must rise, fails at value " + std::to_string(n + 1), line);
}

std::string format(double value)
{
    char text[32];
    auto result = std::to_chars(text, text + sizeof text, value);
    return std::string(text, result.ptr);
}

void write_item(std::ostream& out, const std::string& name, const std::vector<double>& values)
{
    out << name;
    for (double value : values)
        out << ' ' << format(value);
    out << '\n';
}

void write_item(std::ostream& out, const std::string& name, double value)
{
    write_item(out, name, std::vector<double>{value});
}

} // namespace

double Params::Offset::at(double tap) const
{
    if (std::fabs(tap_b - tap_a) < 1e-6)
        return (offset_a + offset_b) / 2;
    return offset_a + (offset_b - offset_a) * (tap - tap_a) / (tap_b - tap_a);
}

Params Params::read(const std::string& path)
{
    std::ifstream file(path);
    Reader reader(path);
    if (!file)
        reader.fail("file", "cannot open");

    // items, with the four slicer offsets keyed by slicer
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (number == 1 && line.rfind('#', 0) != 0)
            reader.fail("generator", "the first line must be a comment naming the generator", 1);
        auto comment = line.find('#');
        if (comment != std::string::npos)
            line.erase(comment);
        std::istringstream fields(line);
        std::string name;
        if (!(fields >> name))
            continue;
        std::vector<std::string> values;
        for (std::string token; fields >> token;)
            values.push_back(token);
        if (name == "slicer_offset") {
            if (values.empty())
                reader.fail(name, "needs a slicer number", number);
            name += " " + values.front();
            values.erase(values.begin());
        }
        reader.add(name, std::move(values), number);
    }
    if (number == 0)
        reader.fail("file", "empty");

    Params params;
    params.corner = reader.word("corner");
    params.ui = reader.scalar("ui_s");
    params.vdd = reader.scalar("vdd_v");
    params.tdqsck = reader.scalar("tdqsck_s");
    params.pulse_step = reader.scalar("pulse_step_s");
    if (!(params.ui > 0) || !(params.vdd > 0) || !(params.pulse_step > 0))
        reader.fail("ui_s, vdd_v, pulse_step_s", "must be positive");

    params.pad_pulse = reader.numbers("pad_pulse_v");
    params.pad_baseline = reader.scalar("pad_baseline_v");
    params.outp_pulse = reader.numbers("outp_pulse_v", params.pad_pulse.size());
    params.outp_baseline = reader.scalar("outp_baseline_v");
    params.vss_pulse = reader.numbers("vss_pulse_v", params.pad_pulse.size());
    if (params.pad_pulse.size() < 2)
        reader.fail("pad_pulse_v", "needs two or more values", reader.line_of("pad_pulse_v"));

    params.transfer_pad = reader.numbers("transfer_pad_v");
    params.transfer_outp = reader.numbers("transfer_outp_v", params.transfer_pad.size());
    if (params.transfer_pad.size() < 2)
        reader.fail("transfer_pad_v", "needs two or more values", reader.line_of("transfer_pad_v"));
    require_rising(reader, "transfer_pad_v", params.transfer_pad, reader.line_of("transfer_pad_v"));
    for (std::size_t n = 1; n < params.transfer_outp.size(); ++n)
        if (params.transfer_outp[n] < params.transfer_outp[n - 1])
            reader.fail("transfer_outp_v", "falls at value " + std::to_string(n + 1), reader.line_of("transfer_outp_v"));

    params.taps = reader.numbers("taps_v", threshold_codes);
    require_rising(reader, "taps_v", params.taps, reader.line_of("taps_v"));

    for (int k = 0; k < slicer_count; ++k) {
        std::string name = "slicer_offset " + std::to_string(k);
        auto values = reader.numbers(name, 4);
        params.offset[static_cast<std::size_t>(k)] = {values[0], values[1], values[2], values[3]};
    }

    params.strobe_path = reader.scalar("strobe_path_s");
    params.dqs_gate = reader.scalar("dqs_gate_s");
    params.coarse = reader.numbers("coarse_s", 16);
    params.fine = reader.numbers("fine_s", 16);
    params.deskew = reader.numbers("deskew_s", deskew_codes);
    params.supply_delay_per_v = reader.scalar("supply_delay_s_per_v");
    params.ring_store = reader.scalar("ring_store_s");
    params.gate_hold = reader.scalar("gate_hold_s");
    reader.finish();
    return params;
}

void Params::write(std::ostream& out, const std::string& generator_line) const
{
    out << (generator_line.rfind('#', 0) == 0 ? "" : "# ") << generator_line << '\n';
    out << "corner " << corner << '\n';
    write_item(out, "ui_s", ui);
    write_item(out, "vdd_v", vdd);
    write_item(out, "tdqsck_s", tdqsck);
    write_item(out, "pulse_step_s", pulse_step);
    write_item(out, "pad_pulse_v", pad_pulse);
    write_item(out, "pad_baseline_v", pad_baseline);
    write_item(out, "outp_pulse_v", outp_pulse);
    write_item(out, "outp_baseline_v", outp_baseline);
    write_item(out, "vss_pulse_v", vss_pulse);
    write_item(out, "transfer_pad_v", transfer_pad);
    write_item(out, "transfer_outp_v", transfer_outp);
    write_item(out, "taps_v", taps);
    out << "# slicer tap_a offset_a tap_b offset_b\n";
    for (int k = 0; k < slicer_count; ++k) {
        const Offset& line = offset[static_cast<std::size_t>(k)];
        out << "slicer_offset " << k;
        for (double value : {line.tap_a, line.offset_a, line.tap_b, line.offset_b})
            out << ' ' << format(value);
        out << '\n';
    }
    write_item(out, "strobe_path_s", strobe_path);
    write_item(out, "dqs_gate_s", dqs_gate);
    write_item(out, "coarse_s", coarse);
    write_item(out, "fine_s", fine);
    write_item(out, "deskew_s", deskew);
    write_item(out, "supply_delay_s_per_v", supply_delay_per_v);
    write_item(out, "ring_store_s", ring_store);
    write_item(out, "gate_hold_s", gate_hold);
    if (!out)
        throw std::runtime_error("cannot write the parameter file");
}

} // namespace lichen::model
