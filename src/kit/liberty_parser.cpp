// ============================================================================
// liberty_parser.cpp   Liberty text to group and attribute tree
// ============================================================================
#include "kit/liberty_parser.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <stdexcept>

#include <fmt/format.h>

namespace bm::kit {

namespace {

bool is_name_start(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool is_name_char(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.';
}

std::string describe(const LibertyGroup& group)
{
    std::string args;
    for (const auto& arg : group.args)
        args += (args.empty() ? "" : ", ") + ("\"" + arg + "\"");
    return fmt::format("{} ({}) at line {}", group.type, args, group.line);
}

bool parse_double(const std::string& text, double& value)
{
    const char* first = text.data();
    const char* last  = text.data() + text.size();
    if (first != last && *first == '+')
        ++first;
    auto [end, error] = std::from_chars(first, last, value);
    return error == std::errc() && end == last && first != last && std::isfinite(value);
}

class Parser {
public:
    Parser(const std::string& text, const std::string& source)
        : position_(text.data()), end_(text.data() + text.size()), source_(source)
    {
    }

    LibertyGroup parse()
    {
        LibertyGroup root;
        skip_blank();
        while (position_ != end_) {
            statement(root);
            skip_blank();
        }

        if (!root.attributes.empty())
            throw std::runtime_error(fmt::format("{}:{}: attribute '{}' outside any group", source_,
                                                 root.attributes.front().line,
                                                 root.attributes.front().name));
        if (root.groups.empty())
            throw std::runtime_error(fmt::format("{}:{}: no Liberty group found", source_, line_));
        if (root.groups.size() > 1)
            throw std::runtime_error(fmt::format("{}:{}: second top-level group '{}'", source_,
                                                 root.groups[1].line, root.groups[1].type));
        return std::move(root.groups.front());
    }

private:
    const char*        position_;
    const char*        end_;
    const std::string& source_;
    int                line_ = 1;

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw std::runtime_error(fmt::format("{}:{}: {}", source_, line, message));
    }

    [[noreturn]] void fail(const std::string& message) const { fail(line_, message); }

    std::string seen() const
    {
        if (position_ == end_)
            return "end of file";
        return fmt::format("'{}'", *position_);
    }

    // Whitespace, comments and backslash-newline continuations
    void skip_blank()
    {
        while (position_ != end_) {
            char c = *position_;
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++position_;
            } else if (c == '\\' && continuation()) {
                continue;
            } else if (c == '/' && end_ - position_ > 1 && position_[1] == '*') {
                int start = line_;
                position_ += 2;
                while (position_ != end_ && !(*position_ == '*' && end_ - position_ > 1 && position_[1] == '/')) {
                    if (*position_ == '\n')
                        ++line_;
                    ++position_;
                }
                if (position_ == end_)
                    fail(start, "comment is not closed");
                position_ += 2;
            } else if (c == '/' && end_ - position_ > 1 && position_[1] == '/') {
                while (position_ != end_ && *position_ != '\n')
                    ++position_;
            } else {
                return;
            }
        }
    }

    // Consumes a backslash, trailing spaces and the newline; false if not one
    bool continuation()
    {
        const char* scan = position_ + 1;
        while (scan != end_ && (*scan == ' ' || *scan == '\t' || *scan == '\r'))
            ++scan;
        if (scan == end_ || *scan != '\n')
            return false;
        position_ = scan + 1;
        ++line_;
        return true;
    }

    std::string name()
    {
        if (position_ == end_ || !is_name_start(*position_))
            fail(fmt::format("expected a group or attribute name, found {}", seen()));
        const char* start = position_;
        while (position_ != end_ && is_name_char(*position_))
            ++position_;
        return std::string(start, position_);
    }

    std::string quoted()
    {
        int start_line = line_;
        ++position_;
        std::string text;
        while (true) {
            if (position_ == end_ || *position_ == '\n')
                fail(start_line, "string is not closed on its line");
            char c = *position_;
            if (c == '"')
                break;
            if (c == '\\' && continuation())
                continue;
            text += c;
            ++position_;
        }
        ++position_;
        return text;
    }

    // Bare word in an argument list: up to a comma, bracket or blank
    std::string bare_argument()
    {
        const char* start = position_;
        while (position_ != end_) {
            char c = *position_;
            if (c == ',' || c == ')' || c == '(' || c == '"' || c == ';' || c == '{' || c == '}' ||
                std::isspace(static_cast<unsigned char>(c)) || c == '\\')
                break;
            ++position_;
        }
        if (position_ == start)
            fail(fmt::format("expected a value, found {}", seen()));
        return std::string(start, position_);
    }

    // Bare value of a simple attribute: the rest of the line up to ';'
    std::string bare_value()
    {
        const char* start = position_;
        while (position_ != end_ && *position_ != ';' && *position_ != '\n') {
            char c = *position_;
            if (c == '"' || c == '{' || c == '}' || c == '(' || c == ')' || c == ':')
                fail(fmt::format("unexpected '{}' in a value", c));
            ++position_;
        }
        const char* stop = position_;
        while (stop != start && std::isspace(static_cast<unsigned char>(stop[-1])))
            --stop;
        if (stop == start)
            fail("attribute has no value");
        return std::string(start, stop);
    }

    std::vector<std::string> arguments()
    {
        ++position_;
        std::vector<std::string> values;
        skip_blank();
        if (position_ != end_ && *position_ == ')') {
            ++position_;
            return values;
        }

        while (true) {
            skip_blank();
            if (position_ != end_ && *position_ == '"')
                values.push_back(quoted());
            else
                values.push_back(bare_argument());
            skip_blank();
            if (position_ != end_ && *position_ == ',') {
                ++position_;
                continue;
            }
            if (position_ != end_ && *position_ == ')') {
                ++position_;
                return values;
            }
            fail(fmt::format("expected ',' or ')', found {}", seen()));
        }
    }

    void expect_semicolon(const std::string& attribute)
    {
        skip_blank();
        if (position_ == end_ || *position_ != ';')
            fail(fmt::format("expected ';' after attribute '{}', found {}", attribute, seen()));
        ++position_;
    }

    void statement(LibertyGroup& parent)
    {
        int         line = line_;
        std::string label = name();
        skip_blank();

        // Simple attribute
        if (position_ != end_ && *position_ == ':') {
            ++position_;
            skip_blank();
            LibertyAttribute attribute{label, {}, false, line};
            if (position_ != end_ && *position_ == '"')
                attribute.values.push_back(quoted());
            else
                attribute.values.push_back(bare_value());
            expect_semicolon(label);
            parent.attributes.push_back(std::move(attribute));
            return;
        }

        if (position_ == end_ || *position_ != '(')
            fail(fmt::format("expected ':' or '(' after '{}', found {}", label, seen()));
        std::vector<std::string> values = arguments();
        skip_blank();

        // Complex attribute
        if (position_ == end_ || *position_ != '{') {
            expect_semicolon(label);
            parent.attributes.push_back(LibertyAttribute{label, std::move(values), true, line});
            return;
        }

        // Group
        ++position_;
        LibertyGroup group;
        group.type = std::move(label);
        group.args = std::move(values);
        group.line = line;
        while (true) {
            skip_blank();
            if (position_ == end_)
                fail(line, fmt::format("group '{}' is not closed", group.type));
            if (*position_ == '}')
                break;
            statement(group);
        }
        ++position_;

        // Optional ';' after a closing brace
        skip_blank();
        if (position_ != end_ && *position_ == ';')
            ++position_;
        parent.groups.push_back(std::move(group));
    }
};

}  // namespace

// ============================================================================
// Group queries
// ============================================================================
const LibertyAttribute* LibertyGroup::find(const std::string& name) const
{
    for (const auto& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

bool LibertyGroup::has(const std::string& name) const
{
    return find(name) != nullptr;
}

std::string LibertyGroup::text(const std::string& name) const
{
    const LibertyAttribute* attribute = find(name);
    if (!attribute)
        throw std::runtime_error(fmt::format("{}: missing attribute '{}'", describe(*this), name));
    if (attribute->complex || attribute->values.size() != 1)
        throw std::runtime_error(fmt::format("{}: attribute '{}' at line {} is not a simple attribute",
                                             describe(*this), name, attribute->line));
    return attribute->values.front();
}

double LibertyGroup::number(const std::string& name) const
{
    std::string value = text(name);
    double      result = 0;
    if (!parse_double(value, result))
        throw std::runtime_error(fmt::format("{}: attribute '{}' at line {} is not a number: '{}'",
                                             describe(*this), name, find(name)->line, value));
    return result;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& type) const
{
    std::vector<const LibertyGroup*> found;
    for (const auto& group : groups)
        if (group.type == type)
            found.push_back(&group);
    return found;
}

const LibertyGroup* LibertyGroup::child(const std::string& type, const std::string& arg) const
{
    for (const auto& group : groups)
        if (group.type == type && !group.args.empty() && group.args.front() == arg)
            return &group;
    return nullptr;
}

// ============================================================================
// Entry points
// ============================================================================
LibertyGroup parse_liberty_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error(fmt::format("{}: cannot open Liberty file", path));

    in.seekg(0, std::ios::end);
    std::string text(static_cast<std::size_t>(in.tellg()), '\0');
    in.seekg(0, std::ios::beg);
    if (!in.read(text.data(), static_cast<std::streamsize>(text.size())))
        throw std::runtime_error(fmt::format("{}: cannot read Liberty file", path));

    return parse_liberty_text(text, path);
}

LibertyGroup parse_liberty_text(const std::string& text, const std::string& source)
{
    return Parser(text, source).parse();
}

std::vector<double> parse_number_list(const std::string& text)
{
    std::vector<double> numbers;
    std::size_t         position = 0;
    bool                need_number = false;

    auto is_blank = [](char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; };
    while (true) {
        while (position < text.size() && is_blank(text[position]))
            ++position;
        if (position == text.size())
            break;

        if (text[position] == ',') {
            if (numbers.empty() || need_number)
                throw std::runtime_error(fmt::format("empty entry in number list \"{}\"", text));
            need_number = true;
            ++position;
            continue;
        }

        std::size_t start = position;
        while (position < text.size() && text[position] != ',' && !is_blank(text[position]))
            ++position;
        std::string token = text.substr(start, position - start);
        double      value = 0;
        if (!parse_double(token, value))
            throw std::runtime_error(fmt::format("garbled number '{}' in \"{}\"", token, text));
        numbers.push_back(value);
        need_number = false;
    }

    if (need_number)
        throw std::runtime_error(fmt::format("number list \"{}\" ends with a comma", text));
    return numbers;
}

}  // namespace bm::kit
