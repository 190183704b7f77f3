#!/bin/sh
# Installs what is missing from packages.txt, or prints one line naming it.
# Prints nothing on success, so the Makefile can take the line as its error.
root=$(cd "$(dirname "$0")/.." && pwd)
list=${PACKAGES:-$root/packages.txt}

if [ ! -r "$list" ]; then
    echo "tools: the package list $list is missing"
    exit 1
fi

# MISSING COMMANDS
missing() {
    image=""
    debian=""
    commands=""
    while read -r package command rest; do
        case "$package" in
            ''|'#'*) continue ;;
        esac
        if [ -z "$command" ] || [ -n "$rest" ]; then
            echo "tools: unreadable line in $list: $package $command $rest"
            return 2
        fi
        command -v "$command" >/dev/null 2>&1 && continue
        commands="$commands $command"
        if [ "$package" = "-" ]; then
            image="$image $command"
        else
            debian="$debian $package"
        fi
    done <"$list"
}

missing || exit 1
if [ -n "$debian" ] && [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null 2>&1; then
    echo "tools: installing$debian" >&2
    log=$(mktemp)
    if ! { DEBIAN_FRONTEND=noninteractive apt-get update -qq &&
           DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $debian; } >"$log" 2>&1; then
        tail -n 3 "$log" >&2
    fi
    rm -f "$log"
    missing || exit 1
fi

# ONE LINE
if [ -n "$image" ]; then
    echo "tools:$image missing, which come with the machine image and not from Debian"
    exit 1
fi
if [ -n "$debian" ]; then
    echo "tools:$commands missing; install with: apt-get install$debian"
    exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "tools: the ihp-sg13g2 kit is missing under ${PDK_ROOT:-/opt/pdk}"
    exit 1
fi
if [ ! -d "${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2" ]; then
    echo "tools: OpenROAD-flow-scripts' ihp-sg13g2 platform is missing under ${FLOW_HOME:-/opt/orfs/flow} (set FLOW_HOME)"
    exit 1
fi
