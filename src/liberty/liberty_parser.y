/* Liberty grammar: groups, simple and complex attributes, value expressions */
%define api.pure full
%define api.prefix {liberty_}
%define api.token.prefix {LIBERTY_}
%define api.value.type {huceff::liberty::detail::Token}
%define parse.error custom
%locations
%param {yyscan_t scanner}
%parse-param {huceff::liberty::detail::ParseState& state}

%code requires {
#include "liberty/library.h"

#include <cstddef>
#include <string>
#include <vector>

#ifndef YY_TYPEDEF_YY_SCANNER_T
#define YY_TYPEDEF_YY_SCANNER_T
typedef void* yyscan_t;
#endif

namespace huceff::liberty::detail {

enum class TokenKind { Number, Word, String, Expression, Other };

// Token text points into the scan buffer, which outlives the parse
struct Token {
    const char* text;
    std::size_t length;
    TokenKind kind;
    double number;
};

struct Position {
    int line = 1;
    int column = 1;
};

// Tree under construction and scanner position for one file
struct ParseState {
    std::string file;
    std::vector<std::string> chain;  // files being read through include_file, this one last
    Group root;
    bool have_root = false;
    std::vector<Group*> open_groups;
    // Attributes and child groups of each open group by depth, moved into the group when it
    // closes, so that each group holds them in one allocation of the exact size
    std::vector<std::vector<Attribute>> open_attributes;
    std::vector<std::vector<Group>> open_children;
    std::vector<Value> pending;  // values of the statement being read
    std::vector<std::string> outer_comments;  // before the library group

    Position position;
    Position token_start;
    Position token_end;
    Position previous_end;
    Token token{};
    bool open_statement = false;  // the last statement of the open group has no ';'

    bool failed = false;
    Location error_where;
    std::string error_message;

    Location location(int line, int column) const { return Location{file, line, column}; }
    void fail(const Position& where, const std::string& message);
    void add_comment(std::string text);
};

// Parses data[0, size), where data[size] and data[size + 1] must be NUL. Throws ReadError.
// The first column is below 1 when a prefix that is not in the file comes first.
Group parse_buffer(char* data, std::size_t size, const std::string& file, std::vector<std::string> chain,
                   int first_column = 1);

// Statements of the file that include_file names, relative to the including file, in a group of
// type include_file. Throws ReadError.
Group read_included(const std::string& name, const Location& where, const std::vector<std::string>& chain);

}  // namespace huceff::liberty::detail
}

%code {
#include <algorithm>
#include <iterator>
#include <utility>

int liberty_lex(LIBERTY_STYPE* value, LIBERTY_LTYPE* location, yyscan_t scanner);

namespace {

using huceff::liberty::Attribute;
using huceff::liberty::Group;
using huceff::liberty::Value;
using huceff::liberty::detail::ParseState;
using huceff::liberty::detail::Position;
using huceff::liberty::detail::Token;
using huceff::liberty::detail::TokenKind;

std::string symbol_text(yysymbol_kind_t symbol);

void liberty_error(LIBERTY_LTYPE* location, yyscan_t, ParseState& state, const char* message) {
    state.fail(Position{location->first_line, location->first_column}, message);
}

// Name of the token the scanner gave last, with its text for a word or number
std::string found_text(const ParseState& state, yysymbol_kind_t symbol) {
    std::string found = symbol_text(symbol);
    const Token& token = state.token;
    if (symbol == YYSYMBOL_WORD || symbol == YYSYMBOL_NUMBER)
        found += " '" + std::string(token.text, std::min<std::size_t>(token.length, 40)) + "'";
    return found;
}

// The error for a statement without ';', placed right after it rather than at the token that follows
void fail_missing_semicolon(ParseState& state, yysymbol_kind_t symbol, const LIBERTY_LTYPE& where) {
    const Attribute& last = state.open_attributes[state.open_groups.size() - 1].back();
    state.fail(state.previous_end, "missing ';' after " + last.name + " (found " + found_text(state, symbol) +
                                       " at line " + std::to_string(where.first_line) + ", column " +
                                       std::to_string(where.first_column) + ")");
}

// A simple attribute without ';' ends at the end of its line, its group or the file. The token
// after it is the parser's lookahead, which bison has read because the same state shifts a ';'.
bool simple_ended(ParseState& state, int lookahead, yysymbol_kind_t symbol, const LIBERTY_LTYPE& where) {
    if (state.failed || lookahead == '}' || lookahead == LIBERTY_END || where.first_line > state.previous_end.line)
        return true;
    fail_missing_semicolon(state, symbol, where);
    return false;
}

Token span(const Token& first, const Token& last, TokenKind kind) {
    Token result = first;
    result.length = static_cast<std::size_t>(last.text + last.length - first.text);
    result.kind = kind;
    return result;
}

void push_value(ParseState& state, const Token& token) {
    Value value;
    switch (token.kind) {
    case TokenKind::Number:
        value.kind = Value::Kind::Number;
        value.number = token.number;
        break;
    case TokenKind::String:
        value.kind = Value::Kind::String;
        break;
    case TokenKind::Word:
        value.kind = Value::Kind::Word;
        break;
    default:
        value.kind = Value::Kind::Expression;
        break;
    }
    value.text.assign(token.text, token.length);
    state.pending.push_back(std::move(value));
}

// Moves the pending values out, keeping the buffer's capacity for the next statement
std::vector<Value> take_pending(ParseState& state) {
    std::vector<Value> values(std::make_move_iterator(state.pending.begin()),
                              std::make_move_iterator(state.pending.end()));
    state.pending.clear();
    return values;
}

void add_attribute(ParseState& state, const Token& name, const LIBERTY_LTYPE& where, bool complex) {
    Attribute& attribute = state.open_attributes[state.open_groups.size() - 1].emplace_back();
    attribute.name.assign(name.text, name.length);
    attribute.complex = complex;
    attribute.values = take_pending(state);
    attribute.where = state.location(where.first_line, where.first_column);
}

// The included statements go before the include_file attribute, which stays as a marker
bool include_file(ParseState& state) {
    const std::size_t depth = state.open_groups.size() - 1;
    std::vector<Attribute>& attributes = state.open_attributes[depth];
    const Attribute& include = attributes.back();
    try {
        if (include.values.size() != 1)
            throw huceff::liberty::ReadError(include.where, "include_file expects one file name");
        Group body = huceff::liberty::detail::read_included(include.values.front().text, include.where, state.chain);
        attributes.insert(attributes.end() - 1, std::make_move_iterator(body.attributes.begin()),
                          std::make_move_iterator(body.attributes.end()));
        std::vector<Group>& children = state.open_children[depth];
        children.insert(children.end(), std::make_move_iterator(body.groups.begin()),
                        std::make_move_iterator(body.groups.end()));
        std::vector<std::string>& comments = state.open_groups.back()->comments;
        comments.insert(comments.end(), body.comments.begin(), body.comments.end());
    } catch (const huceff::liberty::ReadError& error) {
        state.failed = true;
        state.error_where = error.where;
        state.error_message = std::string(error.what()).substr(huceff::liberty::place_text(error.where).size());
        return false;
    }
    return true;
}

void open_group(ParseState& state, const Token& type, const LIBERTY_LTYPE& where) {
    Group* group = nullptr;
    if (state.open_groups.empty()) {
        group = &state.root;
        state.have_root = true;
        group->comments = std::move(state.outer_comments);
        state.outer_comments.clear();
    } else {
        group = &state.open_children[state.open_groups.size() - 1].emplace_back();
    }
    group->type.assign(type.text, type.length);
    group->names.reserve(state.pending.size());
    for (Value& value : state.pending)
        group->names.push_back(std::move(value.text));
    state.pending.clear();
    group->where = state.location(where.first_line, where.first_column);
    state.open_groups.push_back(group);
    if (state.open_attributes.size() < state.open_groups.size()) {
        state.open_attributes.emplace_back();
        state.open_children.emplace_back();
    }
}

template <typename Item>
void move_items(std::vector<Item>& from, std::vector<Item>& to) {
    to.assign(std::make_move_iterator(from.begin()), std::make_move_iterator(from.end()));
    from.clear();
}

void close_group(ParseState& state) {
    const std::size_t depth = state.open_groups.size() - 1;
    Group& group = *state.open_groups.back();
    move_items(state.open_attributes[depth], group.attributes);
    move_items(state.open_children[depth], group.groups);
    state.open_groups.pop_back();
    state.open_statement = false;
}

}  // namespace
}

%token END 0 "end of file"
%token WORD "word"
%token NUMBER "number"
%token STRING "string"

%left '+' '-'
%left '*' '/'
%precedence UNARY

%%

file
    : group
    | group ';'
    ;

group
    : WORD '(' arguments ')' '{' { open_group(state, $1, @1); } body '}' { close_group(state); }
    ;

body
    : statements
    | statements open_statement
    ;

statements
    : %empty
    | statements closed_statement
    ;

/* A statement may leave out its ';' when it is the last one of its group, and a simple attribute
   also when the next statement starts on a later line */
closed_statement
    : simple ';'
    | simple {
          if (!simple_ended(state, yychar, YYTRANSLATE(yychar), yylloc))
              YYABORT;
      }
    | complex ';'
    | group
    | group ';'
    ;

open_statement
    : complex { state.open_statement = true; }
    ;

simple
    : WORD ':' value { add_attribute(state, $1, @1, false); }
    ;

complex
    : WORD '(' arguments ')' {
          add_attribute(state, $1, @1, true);
          if ($1.length == 12 && std::equal($1.text, $1.text + 12, "include_file") && !include_file(state))
              YYABORT;
      }
    ;

arguments
    : %empty
    | argument_list
    ;

argument_list
    : value
    | argument_list ',' value
    ;

value
    : STRING { push_value(state, $1); }
    | expression { push_value(state, $1); }
    ;

expression
    : NUMBER
    | WORD
    | '(' expression ')' { $$ = span($1, $3, TokenKind::Expression); }
    | expression '+' expression { $$ = span($1, $3, TokenKind::Expression); }
    | expression '-' expression { $$ = span($1, $3, TokenKind::Expression); }
    | expression '*' expression { $$ = span($1, $3, TokenKind::Expression); }
    | expression '/' expression { $$ = span($1, $3, TokenKind::Expression); }
    | '-' expression %prec UNARY {
          $$ = span($1, $2, $2.kind == TokenKind::Number ? TokenKind::Number : TokenKind::Expression);
          $$.number = -$2.number;
      }
    | '+' expression %prec UNARY {
          $$ = span($1, $2, $2.kind == TokenKind::Number ? TokenKind::Number : TokenKind::Expression);
          $$.number = $2.number;
      }
    ;

%%

namespace {

std::string symbol_text(yysymbol_kind_t symbol) {
    std::string name = yysymbol_name(symbol);
    if (name.size() >= 2 && name.front() == '"' && name.back() == '"')
        name = name.substr(1, name.size() - 2);
    return name;
}

}  // namespace

// Names the unexpected token with its text. A complex attribute without ';' that is not the last
// statement of its group gets the missing ';' error.
static int yyreport_syntax_error(const yypcontext_t* context, yyscan_t, ParseState& state) {
    if (state.failed)
        return 0;

    yysymbol_kind_t expected[6];
    int count = yypcontext_expected_tokens(context, expected, 6);
    yysymbol_kind_t unexpected = yypcontext_token(context);
    const LIBERTY_LTYPE& where = *yypcontext_location(context);

    if (state.open_statement && unexpected != YYSYMBOL_YYEOF) {
        fail_missing_semicolon(state, unexpected, where);
        return 0;
    }

    std::string message = "syntax error, unexpected " + found_text(state, unexpected);
    if (count > 0 && count <= 5) {
        message += ", expecting ";
        for (int i = 0; i < count; ++i) {
            if (i > 0)
                message += i + 1 == count ? " or " : ", ";
            message += symbol_text(expected[i]);
        }
    }
    // In an included file the closing brace that follows the text closes the file's last open group
    const bool included = state.chain.size() > 1;
    if (unexpected == YYSYMBOL_YYEOF && included && state.open_groups.size() == 1) {
        message += " (a group of the included file is not closed)";
    } else if (unexpected == YYSYMBOL_YYEOF && !state.open_groups.empty()) {
        const Group& open = *state.open_groups.back();
        message += " (group " + open.type + " from line " + std::to_string(open.where.line) + " is not closed)";
    }
    state.fail(Position{where.first_line, where.first_column}, message);
    return 0;
}
