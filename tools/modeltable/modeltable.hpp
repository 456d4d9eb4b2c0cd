#pragma once

#include "calmeas.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace modeltable {

using measure::Failure;

// one column of the table: its name in the table and the column of the sweep that fills it
struct Column {
    std::string name;
    std::string source;
};

Column parse_column(const std::string& spec);

// a plain-text table for the link model: a comment line saying what it is and at which corner, a line
// of column names, then one row of numbers a sweep point
void write_table(std::ostream& out, const calmeas::Sweep& sweep, const std::vector<Column>& columns,
                 const std::string& what, const std::string& corner);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
