#pragma once

#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>

namespace checks {

inline int passed = 0;
inline int failed = 0;

inline void check(bool ok, const std::string& name, const std::string& detail = "")
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("FAIL %s%s%s\n", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
}

inline void check_near(const std::string& name, double got, double want, double tolerance)
{
    std::ostringstream detail;
    detail << "got " << got << ", want " << want << " within " << tolerance;
    check(std::fabs(got - want) <= tolerance, name, detail.str());
}

// the closing line that the runners read
inline int report()
{
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}
