#!/usr/bin/env bash
# make setup: install what SILT needs from Debian/PyPI and check the EDA tools and the kit.
set -u
missing=0
need_apt=()
command -v xvfb-run >/dev/null || need_apt+=(xvfb xauth)
command -v tclsh >/dev/null || need_apt+=(tcl)
command -v gnuplot >/dev/null || need_apt+=(gnuplot-nox=6.0.2+dfsg1-1)  # silt sheet plots (docs/plots/*.gp), Debian 13 version pinned
# silt sheet shrinks its PNGs with ImageMagick's convert (report.tcl); /usr/bin/convert
# may be a stand-in on a new machine, so the package itself is checked, pinned
IM_VERSION=8:7.1.1.43+dfsg1-1+deb13u15
[ "$(dpkg-query -W -f='${Version}' imagemagick 2>/dev/null)" = "$IM_VERSION" ] || need_apt+=("imagemagick=$IM_VERSION")
# the grader's sandbox (lib/silt/util.tcl): bubblewrap, pinned to the Debian 13 build it was tested with;
# prlimit and timeout come with util-linux and coreutils
BWRAP_VERSION=0.12.0-1~deb13u1
[ "$(dpkg-query -W -f='${Version}' bubblewrap 2>/dev/null)" = "$BWRAP_VERSION" ] || need_apt+=("bubblewrap=$BWRAP_VERSION")
# every sandboxed step runs with jemalloc preloaded (::silt::util::preload): ngspice
# loads the sky130 library in half the time with it (docs/architecture.md, 5)
JEMALLOC_VERSION=5.3.0-3
[ "$(dpkg-query -W -f='${Version}' libjemalloc2 2>/dev/null)" = "$JEMALLOC_VERSION" ] || need_apt+=("libjemalloc2=$JEMALLOC_VERSION")
if [ ${#need_apt[@]} -gt 0 ]; then
    echo "setup: installing from Debian: ${need_apt[*]}"
    if [ "$(id -u)" -eq 0 ]; then
        apt-get update -qq >/dev/null && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}" >/dev/null \
            || { echo "setup: apt-get install ${need_apt[*]} failed"; missing=1; }
    else
        echo "setup: not root: install ${need_apt[*]} with apt-get"; missing=1
    fi
fi
# the EDA tools come with the machine image; say exactly what is missing
[ -r /usr/lib/x86_64-linux-gnu/libjemalloc.so.2 ] || [ -r /usr/lib/aarch64-linux-gnu/libjemalloc.so.2 ] \
    || { echo "setup: MISSING libjemalloc.so.2 (Debian libjemalloc2)"; missing=1; }
for t in ngspice xschem magic netgen klayout tclsh xvfb-run bwrap prlimit timeout sha256sum; do
    if command -v "$t" >/dev/null; then echo "setup: $t: $(command -v "$t")"; else echo "setup: MISSING $t"; missing=1; fi
done
if [ -z "${PDK_ROOT:-}" ]; then
    echo "setup: MISSING PDK_ROOT (the folder holding sky130A)"; missing=1
else
    for f in sky130A/libs.tech/combined/sky130.lib.spice sky130A/libs.tech/ngspice/spinit \
             sky130A/libs.tech/xschem/xschemrc sky130A/libs.tech/magic/sky130A.magicrc \
             sky130A/libs.tech/netgen/sky130A_setup.tcl; do
        [ -e "$PDK_ROOT/$f" ] || { echo "setup: MISSING \$PDK_ROOT/$f"; missing=1; }
    done
    echo "setup: kit: $PDK_ROOT/sky130A"
fi
# the sandbox must work here (user and PID namespaces): one trial run
if command -v bwrap >/dev/null; then
    if bwrap --ro-bind / / --dev /dev --proc /proc --unshare-all --die-with-parent true 2>/dev/null; then
        echo "setup: sandbox: $(bwrap --version)"
    else
        echo "setup: MISSING a working sandbox: 'bwrap --unshare-all' fails here (user namespaces disabled?)"; missing=1
    fi
fi
# klayout-pex for RC extraction (spiral, lab 5), in a venv under build/
if [ -x setup/pex.sh ] || [ -f setup/pex.sh ]; then
    bash setup/pex.sh || { echo "setup: klayout-pex install failed"; missing=1; }
fi
[ $missing -eq 0 ] && echo "setup: ok" || { echo "setup: incomplete (see MISSING lines)"; exit 1; }
