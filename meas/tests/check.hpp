// Minimal test registry: one executable per file, one CTest case per TEST_CASE
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <map>
#include <string>

namespace check {

inline std::map<std::string, std::function<void()>>& registry()
{
    static std::map<std::string, std::function<void()>> cases;
    return cases;
}

inline int& failures()
{
    static int count = 0;
    return count;
}

struct Register {
    Register(const char* name, std::function<void()> body) { registry()[name] = std::move(body); }
};

inline void expect(bool condition, const char* text, const char* file, int line)
{
    if (condition)
        return;
    std::fprintf(stderr, "%s:%d: failed: %s\n", file, line, text);
    ++failures();
}

inline void expect_near(double actual, double wanted, double tolerance, const char* text, const char* file, int line)
{
    if (std::fabs(actual - wanted) <= tolerance)
        return;
    std::fprintf(stderr, "%s:%d: failed: %s = %.9g, wanted %.9g +- %.3g\n", file, line, text, actual, wanted,
                 tolerance);
    ++failures();
}

// Runs the case named on the command line, or every case when none is named.
inline int run(int argc, char** argv)
{
    auto run_one = [](const std::string& name, const std::function<void()>& body) {
        int before = failures();
        try {
            body();
        } catch (const std::exception& error) {
            std::fprintf(stderr, "%s: unexpected exception: %s\n", name.c_str(), error.what());
            ++failures();
        }
        std::printf("%s: %s\n", name.c_str(), failures() == before ? "pass" : "FAIL");
    };

    if (argc > 2) {
        std::fprintf(stderr, "usage: %s [CASE]\n", argv[0]);
        return 2;
    }
    if (argc == 2) {
        auto found = registry().find(argv[1]);
        if (found == registry().end()) {
            std::fprintf(stderr, "no test case '%s'\n", argv[1]);
            return 2;
        }
        run_one(found->first, found->second);
    } else {
        for (const auto& entry : registry())
            run_one(entry.first, entry.second);
    }
    return failures() == 0 ? 0 : 1;
}

} // namespace check

#define TEST_CASE(name)                                              \
    static void test_##name();                                       \
    static const check::Register register_##name(#name, test_##name); \
    static void test_##name()

#define CHECK(condition) check::expect((condition), #condition, __FILE__, __LINE__)
#define CHECK_NEAR(actual, wanted, tolerance) \
    check::expect_near((actual), (wanted), (tolerance), #actual, __FILE__, __LINE__)
#define CHECK_THROWS(expression)                                                                    \
    do {                                                                                            \
        bool thrown = false;                                                                        \
        try {                                                                                       \
            (void)(expression);                                                                     \
        } catch (const std::exception&) {                                                           \
            thrown = true;                                                                          \
        }                                                                                           \
        check::expect(thrown, "throws: " #expression, __FILE__, __LINE__);                          \
    } while (0)
