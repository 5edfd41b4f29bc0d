#pragma once

#ifndef CHECK_ERROR
#error "CHECK_ERROR must name the exception type that CHECK_THROWS expects"
#endif

#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>

namespace check {

struct Failure {
    std::string message;
};

inline std::map<std::string, std::function<void()>>& cases()
{
    static std::map<std::string, std::function<void()>> registry;
    return registry;
}

struct Registrar {
    Registrar(const char* name, std::function<void()> body) { cases()[name] = std::move(body); }
};

inline void fail(const std::string& message, const char* file, int line)
{
    std::ostringstream text;
    text << file << ":" << line << ": " << message;
    throw Failure{text.str()};
}

// one case by name, or with --registered the list of names that ctest runs must equal the cases here
inline int main(int argc, char** argv)
{
    if (argc >= 2 && std::string(argv[1]) == "--registered") {
        std::set<std::string> listed(argv + 2, argv + argc);
        std::set<std::string> defined;
        for (const auto& entry : cases())
            defined.insert(entry.first);
        if (listed == defined)
            return 0;
        for (const auto& name : defined)
            if (!listed.count(name))
                std::cerr << "case not run by ctest: " << name << "\n";
        for (const auto& name : listed)
            if (!defined.count(name))
                std::cerr << "no such case: " << name << "\n";
        return 1;
    }
    if (argc != 2) {
        std::cerr << "usage: " << argv[0] << " CASE\n";
        return 2;
    }
    const auto found = cases().find(argv[1]);
    if (found == cases().end()) {
        std::cerr << "no such case: " << argv[1] << "\n";
        return 2;
    }
    try {
        found->second();
    } catch (const Failure& failure) {
        std::cerr << failure.message << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "unexpected exception: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

}  // namespace check

#define TEST_CASE(name)                                          \
    static void name();                                          \
    static const check::Registrar name##_registrar(#name, name); \
    static void name()

#define CHECK(condition)                                                 \
    do {                                                                 \
        if (!(condition))                                                \
            check::fail("CHECK(" #condition ") failed", __FILE__, __LINE__); \
    } while (0)

#define CHECK_EQUAL(actual, expected)                                                    \
    do {                                                                                 \
        const auto check_actual = (actual);                                              \
        const auto check_expected = (expected);                                          \
        if (!(check_actual == check_expected)) {                                         \
            std::ostringstream check_text;                                               \
            check_text << #actual << " is " << check_actual << ", expected " << check_expected; \
            check::fail(check_text.str(), __FILE__, __LINE__);                           \
        }                                                                                \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                              \
    do {                                                                                     \
        const double check_actual = (actual);                                                \
        const double check_expected = (expected);                                            \
        if (!(std::fabs(check_actual - check_expected) <= (tolerance))) {                    \
            std::ostringstream check_text;                                                   \
            check_text.precision(12);                                                        \
            check_text << #actual << " is " << check_actual << ", expected " << check_expected \
                       << " within " << (tolerance);                                         \
            check::fail(check_text.str(), __FILE__, __LINE__);                               \
        }                                                                                    \
    } while (0)

// CHECK_ERROR is the library's exception type, set by each project's tests/CMakeLists.txt
#define CHECK_STRING(text) CHECK_QUOTE(text)
#define CHECK_QUOTE(text) #text

#define CHECK_THROWS(expression)                                                              \
    do {                                                                                      \
        bool check_thrown = false;                                                            \
        try {                                                                                 \
            (void)(expression);                                                               \
        } catch (const CHECK_ERROR&) {                                                        \
            check_thrown = true;                                                              \
        }                                                                                     \
        if (!check_thrown)                                                                    \
            check::fail("no " CHECK_STRING(CHECK_ERROR) " from " #expression, __FILE__, __LINE__); \
    } while (0)
