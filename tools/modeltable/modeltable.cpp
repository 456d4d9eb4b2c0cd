#include "modeltable.hpp"

#include "cli.hpp"

#include <cctype>
#include <cstdio>
#include <fstream>

namespace modeltable {

static bool plain_name(const std::string& text)
{
    if (text.empty())
        return false;
    for (char c : text)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-' || c == '(' || c == ')' ||
              c == '.'))
            return false;
    return true;
}

Column parse_column(const std::string& spec)
{
    auto equals = spec.find('=');
    if (equals == std::string::npos)
        throw Failure("--column '" + spec + "' is not NAME=SOURCE");
    Column column{spec.substr(0, equals), spec.substr(equals + 1)};
    if (!plain_name(column.name) || !plain_name(column.source))
        throw Failure("--column '" + spec + "' has an empty or unusual name");
    return column;
}

void write_table(std::ostream& out, const calmeas::Sweep& sweep, const std::vector<Column>& columns,
                 const std::string& what, const std::string& corner)
{
    if (columns.empty())
        throw Failure("a table needs at least one column");
    if (what.empty() || corner.empty() || what.find('\n') != std::string::npos ||
        corner.find('\n') != std::string::npos)
        throw Failure("the first comment line needs a description and a corner on one line");
    std::vector<const std::vector<double>*> data;
    for (const auto& column : columns)
        data.push_back(&sweep.column(column.source));

    out << "# " << what << ", corner " << corner << "\n";
    for (size_t k = 0; k < columns.size(); ++k)
        out << (k ? " " : "") << columns[k].name;
    out << "\n";
    char text[32];
    for (size_t row = 0; row < sweep.scale().size(); ++row) {
        for (size_t k = 0; k < data.size(); ++k) {
            std::snprintf(text, sizeof text, "%.9g", (*data[k])[row]);
            out << (k ? " " : "") << text;
        }
        out << "\n";
    }
}

int run(const std::vector<std::string>& args, std::ostream&, std::ostream& err)
{
    try {
        measure::Options options(args, {"sweep", "out", "what", "corner", "column"}, {"column"});
        std::vector<Column> columns;
        for (const auto& spec : options.all("column"))
            columns.push_back(parse_column(spec));
        auto sweep = calmeas::read_sweep(options.get("sweep"));
        std::string path = options.get("out");
        std::string partial = path + ".partial";
        {
            std::ofstream file(partial);
            if (!file)
                throw Failure("cannot write " + partial);
            write_table(file, sweep, columns, options.get("what"), options.get("corner"));
            file.close();
            if (!file)
                throw Failure("write to " + partial + " failed");
        }
        if (std::rename(partial.c_str(), path.c_str()) != 0)
            throw Failure("cannot rename " + partial + " to " + path);
        return 0;
    } catch (const std::exception& failure) {
        err << "tx_modeltable: " << failure.what() << "\n";
        return 1;
    }
}

}
