/* ============================================================================
 * psp_guard.c - ngspice workaround for PSP103 runaway at latch flips
 * ============================================================================
 * Simulator workaround, not part of the IP. Loaded by ngspice with the osdi
 * command after the kit's psp103.osdi, it patches that library's descriptor in
 * place. Two faults of ngspice-45 with the kit's PSP103 are covered:
 *
 * A latch flip tried with a large step sends the Newton iterates of its nodes
 * far outside the rails. PSP103 has no voltage limiting and returns NaN there.
 * The model is therefore evaluated at node voltages clamped to GUARD_LOW ..
 * GUARD_HIGH, and the evaluation reports limiting, so no clamped iterate can
 * be accepted as a solution.
 *
 * ngspice's OSDI loader starts every solve from the last iterate and ignores
 * the predictor, so after a rejected step the retry starts where the failed
 * solve ended. The first solve after a rejection is therefore linearised at
 * the last accepted solution of each instance.
 *
 * Both rely on ngspice-45 internals (the loader hands CKTrhsOld to eval and to
 * the rhs loads) and on the OSDI 0.4 descriptor layout. The constructor checks
 * the layout against the library's own eval symbol and stops ngspice when it
 * does not match or when psp103.osdi is not loaded yet.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <link.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* ----------------------------------------------------------------------------
 * OSDI 0.4 layout, as far as it is used here
 * ------------------------------------------------------------------------- */
#define CALC_REACT_RESIDUAL 2u
#define ANALYSIS_AC         4096u
#define ANALYSIS_IC         16384u
#define ANALYSIS_NOISE      1024u
#define EVAL_RET_FLAG_LIM   1u

typedef struct {
    char  **names;
    double *vals;
    char  **names_str;
    char  **vals_str;
} sim_paras_t;

typedef struct {
    sim_paras_t paras;
    double      abstime;
    double     *prev_solve;
    double     *prev_state;
    double     *next_state;
    uint32_t    flags;
} sim_info_t;

typedef uint32_t (*eval_fn)(void *handle, void *inst, void *model,
                            sim_info_t *info);
typedef void (*rhs_dc_fn)(void *inst, void *model, double *dst,
                          double *prev_solve);
typedef void (*rhs_tran_fn)(void *inst, void *model, double *dst,
                            double *prev_solve, double alpha);

typedef struct {
    char       *name;
    uint32_t    num_nodes;
    uint32_t    num_terminals;
    void       *nodes;
    uint32_t    num_jacobian_entries;
    void       *jacobian_entries;
    uint32_t    num_collapsible;
    void       *collapsible;
    uint32_t    collapsed_offset;
    void       *noise_sources;
    uint32_t    num_noise_src;
    uint32_t    num_params;
    uint32_t    num_instance_params;
    uint32_t    num_opvars;
    void       *param_opvar;
    uint32_t    node_mapping_offset;
    uint32_t    jacobian_ptr_resist_offset;
    uint32_t    num_states;
    uint32_t    state_idx_off;
    uint32_t    bound_step_offset;
    uint32_t    instance_size;
    uint32_t    model_size;
    void       *access;
    void       *setup_model;
    void       *setup_instance;
    eval_fn     eval;
    void       *load_noise;
    void       *load_residual_resist;
    void       *load_residual_react;
    void       *load_limit_rhs_resist;
    void       *load_limit_rhs_react;
    rhs_dc_fn   load_spice_rhs_dc;
    rhs_tran_fn load_spice_rhs_tran;
} descriptor_t;

/* ----------------------------------------------------------------------------
 * Exports that make this file an OSDI library with no device of its own
 * ------------------------------------------------------------------------- */
const uint32_t OSDI_VERSION_MAJOR   = 0;
const uint32_t OSDI_VERSION_MINOR   = 4;
const uint32_t OSDI_NUM_DESCRIPTORS = 0;
const uint32_t OSDI_DESCRIPTOR_SIZE = 360;
char OSDI_DESCRIPTORS[360];
void (*osdi_log)(void *handle, char *msg, uint32_t level);

/* ----------------------------------------------------------------------------
 * Settings
 * ------------------------------------------------------------------------- */
#define GUARD_LOW   (-1.0)
#define GUARD_HIGH  2.5
#define MAX_NODES   16
#define KIT_LIBRARY "psp103.osdi"
#define KIT_MODULE  "PSP103VA"

/* ----------------------------------------------------------------------------
 * Per-instance history
 * ------------------------------------------------------------------------- */
typedef struct {
    void  *inst;
    int    history;
    int    patched;
    double solve_time;
    double solve_v[MAX_NODES];
    double accepted_v[MAX_NODES];
    double used_v[MAX_NODES];
} slot_t;

static descriptor_t *kit;
static eval_fn       kit_eval;
static rhs_dc_fn     kit_rhs_dc;
static rhs_tran_fn   kit_rhs_tran;

static slot_t *slots;
static size_t  slot_count;
static size_t  slot_capacity;

static unsigned long clamped_evals;
static unsigned long restarted_solves;

/* With PSP_GUARD_REPORT set, the counts are printed at every power of two,
 * because ngspice may leave without running exit handlers. */
static int report_wanted;

static void report(unsigned long count)
{
    if (report_wanted && !(count & (count - 1)))
        fprintf(stderr, "psp_guard: %lu clamped evaluations, %lu restarted solves\n",
                clamped_evals, restarted_solves);
}

static void fail(const char *message)
{
    fprintf(stderr, "psp_guard: %s\n", message);
    fflush(stderr);
    exit(1);
}

static size_t hash_pointer(const void *pointer, size_t capacity)
{
    uintptr_t key = (uintptr_t)pointer;
    key ^= key >> 17;
    key *= 0xed5ad4bbu;
    key ^= key >> 11;
    return (size_t)key & (capacity - 1);
}

static void grow_slots(void)
{
    size_t  old_capacity = slot_capacity;
    slot_t *old_slots    = slots;

    slot_capacity = old_capacity ? 2 * old_capacity : 4096;
    slots = calloc(slot_capacity, sizeof(slot_t));
    if (!slots)
        fail("out of memory");

    for (size_t i = 0; i < old_capacity; i++) {
        if (!old_slots[i].inst)
            continue;
        size_t j = hash_pointer(old_slots[i].inst, slot_capacity);
        while (slots[j].inst)
            j = (j + 1) & (slot_capacity - 1);
        slots[j] = old_slots[i];
    }
    free(old_slots);
}

static slot_t *find_slot(void *inst)
{
    if (2 * (slot_count + 1) > slot_capacity)
        grow_slots();

    size_t j = hash_pointer(inst, slot_capacity);
    while (slots[j].inst && slots[j].inst != inst)
        j = (j + 1) & (slot_capacity - 1);

    if (!slots[j].inst) {
        slots[j].inst = inst;
        slot_count++;
    }
    return &slots[j];
}

static const uint32_t *node_map(void *inst)
{
    return (const uint32_t *)((char *)inst + kit->node_mapping_offset);
}

/* ----------------------------------------------------------------------------
 * Solve vector patching
 * ------------------------------------------------------------------------- */
/* Writes the slot's voltages into the shared solve vector and keeps the old
 * values, so the caller can put them back. Ground is never written. */
static void patch_in(double *solve, const uint32_t *map, const double *values,
                     double *saved)
{
    for (uint32_t i = 0; i < kit->num_nodes; i++)
        saved[i] = solve[map[i]];
    for (uint32_t i = 0; i < kit->num_nodes; i++)
        if (map[i] != 0)
            solve[map[i]] = values[i];
}

static void patch_out(double *solve, const uint32_t *map, const double *saved)
{
    for (uint32_t i = kit->num_nodes; i-- > 0;)
        if (map[i] != 0)
            solve[map[i]] = saved[i];
}

/* ----------------------------------------------------------------------------
 * Wrapped entry points
 * ------------------------------------------------------------------------- */
static uint32_t guard_eval(void *handle, void *inst, void *model,
                           sim_info_t *info)
{
    const uint32_t *map  = node_map(inst);
    slot_t         *slot = find_slot(inst);
    double         *x    = info->prev_solve;
    int tran_step = (info->flags & CALC_REACT_RESIDUAL)
                 && !(info->flags & ANALYSIS_IC);
    int small_signal = info->flags & (ANALYSIS_AC | ANALYSIS_NOISE);
    int substituted = 0;

    if (!tran_step)
        slot->history = 0;

    /* history: a later solve time means the previous solve was accepted */
    int restart = 0;
    if (tran_step) {
        double t = info->abstime;
        if (slot->history == 0) {
            slot->history = 1;
        } else if (t > slot->solve_time) {
            memcpy(slot->accepted_v, slot->solve_v, sizeof slot->solve_v);
            slot->history = 2;
        } else if (t < slot->solve_time && slot->history == 2) {
            restart = 1;
        }
        slot->solve_time = t;
    }

    for (uint32_t i = 0; i < kit->num_nodes; i++) {
        double v = restart ? slot->accepted_v[i] : x[map[i]];
        if (!small_signal) {
            if (!(v >= GUARD_LOW))
                v = GUARD_LOW;
            else if (v > GUARD_HIGH)
                v = GUARD_HIGH;
        }
        if (map[i] != 0 && v != x[map[i]])
            substituted = 1;
        slot->used_v[i] = map[i] == 0 ? 0.0 : v;
    }
    if (tran_step)
        memcpy(slot->solve_v, slot->used_v, sizeof slot->used_v);

    if (restart)
        report(++restarted_solves);

    slot->patched = substituted;
    if (!substituted)
        return kit_eval(handle, inst, model, info);

    if (!restart)
        report(++clamped_evals);
    double   saved[MAX_NODES];
    patch_in(x, map, slot->used_v, saved);
    uint32_t flags = kit_eval(handle, inst, model, info);
    patch_out(x, map, saved);
    return flags | EVAL_RET_FLAG_LIM;
}

static void guard_rhs_dc(void *inst, void *model, double *dst,
                         double *prev_solve)
{
    slot_t *slot = find_slot(inst);
    if (!slot->patched) {
        kit_rhs_dc(inst, model, dst, prev_solve);
        return;
    }
    double saved[MAX_NODES];
    const uint32_t *map = node_map(inst);
    patch_in(prev_solve, map, slot->used_v, saved);
    kit_rhs_dc(inst, model, dst, prev_solve);
    patch_out(prev_solve, map, saved);
}

static void guard_rhs_tran(void *inst, void *model, double *dst,
                           double *prev_solve, double alpha)
{
    slot_t *slot = find_slot(inst);
    if (!slot->patched) {
        kit_rhs_tran(inst, model, dst, prev_solve, alpha);
        return;
    }
    double saved[MAX_NODES];
    const uint32_t *map = node_map(inst);
    patch_in(prev_solve, map, slot->used_v, saved);
    kit_rhs_tran(inst, model, dst, prev_solve, alpha);
    patch_out(prev_solve, map, saved);
}

/* ----------------------------------------------------------------------------
 * Attach to the kit's library
 * ------------------------------------------------------------------------- */
static char kit_path[4096];

static int find_kit(struct dl_phdr_info *info, size_t size, void *data)
{
    (void)size;
    (void)data;
    const char *name = info->dlpi_name;
    size_t n = strlen(name), k = strlen(KIT_LIBRARY);
    if (n >= k + 1 && name[n - k - 1] == '/' && !strcmp(name + n - k, KIT_LIBRARY)) {
        snprintf(kit_path, sizeof kit_path, "%s", name);
        return 1;
    }
    return 0;
}


__attribute__((constructor)) static void attach(void)
{
    if (!dl_iterate_phdr(find_kit, NULL))
        fail("the kit's " KIT_LIBRARY " is not loaded; load it before the guard");

    void *library = dlopen(kit_path, RTLD_NOW | RTLD_NOLOAD);
    if (!library)
        fail("cannot reopen the kit's library");

    const uint32_t *major = dlsym(library, "OSDI_VERSION_MAJOR");
    const uint32_t *minor = dlsym(library, "OSDI_VERSION_MINOR");
    const uint32_t *count = dlsym(library, "OSDI_NUM_DESCRIPTORS");
    const uint32_t *size  = dlsym(library, "OSDI_DESCRIPTOR_SIZE");
    void *eval_symbol     = dlsym(library, "eval_0");
    kit = dlsym(library, "OSDI_DESCRIPTORS");
    if (!major || !minor || !count || !size || !eval_symbol || !kit)
        fail("the kit's library lacks an OSDI symbol");
    if (*major != 0 || *minor != 4 || *count != 1 || *size != OSDI_DESCRIPTOR_SIZE)
        fail("the kit's library is not the OSDI 0.4 build this guard was written for");
    if (strcmp(kit->name, KIT_MODULE) || (void *)kit->eval != eval_symbol)
        fail("the kit's descriptor does not have the expected layout");
    if (kit->num_nodes > MAX_NODES)
        fail("the kit's module has more nodes than the guard holds");

    /* a second load of the guard must not wrap the wrappers */
    if (kit->eval == guard_eval)
        return;

    /* the descriptor lies in relocated read-only data */
    uintptr_t page  = (uintptr_t)sysconf(_SC_PAGESIZE);
    uintptr_t start = (uintptr_t)kit & ~(page - 1);
    uintptr_t end   = ((uintptr_t)kit + sizeof *kit + page - 1) & ~(page - 1);
    if (mprotect((void *)start, end - start, PROT_READ | PROT_WRITE))
        fail("cannot make the kit's descriptor writable");

    kit_eval     = kit->eval;
    kit_rhs_dc   = kit->load_spice_rhs_dc;
    kit_rhs_tran = kit->load_spice_rhs_tran;
    kit->eval                = guard_eval;
    kit->load_spice_rhs_dc   = guard_rhs_dc;
    kit->load_spice_rhs_tran = guard_rhs_tran;
    report_wanted = getenv("PSP_GUARD_REPORT") != NULL;
}
