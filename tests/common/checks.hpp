#pragma once

// Included inside each test's anonymous namespace, after its module's Error is in scope.

int passed = 0;
int failed = 0;

void check(bool ok, const std::string& name, const std::string& detail = "")
{
    ++(ok ? passed : failed);
    std::cout << (ok ? "ok   " : "FAIL ") << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

void near(const std::string& name, double got, double want, double tolerance)
{
    std::ostringstream detail;
    detail.precision(10);
    detail << got << " (want " << want << " +- " << tolerance << ")";
    check(std::abs(got - want) <= tolerance, name, detail.str());
}

void fails(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
        check(false, name, "no error");
    } catch (const Error& error) {
        check(true, name, error.what());
    }
}

void group(const std::string& name, void (*body)())
{
    try {
        body();
    } catch (const std::exception& error) {
        check(false, name, std::string("unexpected error: ") + error.what());
    }
}
