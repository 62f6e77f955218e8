#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "fit.hpp"

namespace {

const char* usage = R"(usage:
  rqs_fit params RECORDS OUT [--tank-check-mhz X] [--tank-kvco-pct X] [--filter-pct X]
  rqs_fit step RECORDS OUT [--filter-pct X]
)";

}  // namespace

int main(int argc, char** argv)
{
    try {
        const std::string command = argc > 1 ? argv[1] : "";
        if (argc < 4 || (command != "params" && command != "step") || argc % 2 != 0)
            throw fit::Error(usage);
        fit::Bounds bounds;
        for (int i = 4; i + 1 < argc; i += 2) {
            const std::string name = argv[i];
            const double value = meas::parse_number(argv[i + 1], name);
            if (name == "--tank-check-mhz" && command == "params")
                bounds.tank_check_mhz = value;
            else if (name == "--tank-kvco-pct" && command == "params")
                bounds.tank_kvco_pct = value;
            else if (name == "--filter-pct")
                bounds.filter_pct = value;
            else
                throw fit::Error("unknown option " + name + "\n" + usage);
        }
        const fit::Records records = fit::parse_records(meas::read_text(argv[2]), argv[2]);

        // The file is written even when a bound is missed, so the run can be read.
        std::ostringstream params;
        std::string miss;
        try {
            if (command == "params")
                fit::write_params(records, bounds, params, std::cout);
            else
                fit::write_step_params(records, bounds, params, std::cout);
        } catch (const fit::Error& error) {
            if (params.str().empty())
                throw;
            miss = error.what();
        }
        std::ofstream out(argv[3]);
        out << params.str();
        if (!out)
            throw fit::Error(std::string("cannot write ") + argv[3]);
        if (!miss.empty())
            throw fit::Error(miss);
    } catch (const std::exception& error) {
        std::cerr << "rqs_fit: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
